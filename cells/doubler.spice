.subckt doubler inp inn out vb vtail vdd vss

* input coupling and gate bias
xcouplep inp gatep cap_cmim w=20u l=20u $ 0.6 pf, 88% of the drive reaches the gate through the 50 ohm source
xcouplen inn gaten cap_cmim w=20u l=20u $ 0.6 pf, as xcouplep
xbiasp vb gatep vss rppd w=0.5u l=3.8u $ 2 kohm, still light on the 50 ohm source, settles the gate in under 1 ns
xbiasn vb gaten vss rppd w=0.5u l=3.8u $ 2 kohm, as xbiasp

* push-push pair
xpairp drain gatep source vss sg13_lv_nmos w=48u l=0.13u ng=12 $ low density, class c conduction
xpairn drain gaten source vss sg13_lv_nmos w=48u l=0.13u ng=12 $ low density, class c conduction

* tail and 2f bypass
xtail source vtail vss vss sg13_lv_nmos w=80u l=0.5u ng=20 $ mirrors 2 ma at tt; with the pair source near 0.1 v it runs in triode at about 1.4 ma
xbypass source vss cap_cmim w=32u l=32u $ 1.5 pf, 10 ohm at 10 ghz

* cascode to the ring node
xcascode out vdd drain vss sg13_lv_nmos w=32u l=0.13u ng=8 $ low vgs for headroom, 22 ff at out

.ends doubler
