.subckt bias vdd vss vb_dbl vtail_ring vtail_dbl vb_tail vmid pd

* beta multiplier, 50 uA a side
xp1 xp1 pgate vdd_mirror vdd sg13_lv_pmos w=16u l=0.25u ng=2   $ short, to halve the mirror gate load on pgate that sets the loop settling
xpc1 nd vcasp xp1 vdd sg13_lv_pmos w=16u l=0.25u ng=2    $ matches mirror
xnc1 nd vcasn xn1 vss sg13_lv_nmos w=16u l=0.5u ng=2    $ low vdsat cascode
xn1 xn1 nd vss_core vss sg13_lv_nmos w=16u l=1u ng=2         $ weak inversion, long for matching
xp2 xp2 pgate vdd_mirror vdd sg13_lv_pmos w=16u l=0.25u ng=2    $ as xp1
xpc2 pgate vcasp xp2 vdd sg13_lv_pmos w=16u l=0.25u ng=2 $ as xpc1
xnc2 pgate vcasn xn2 vss sg13_lv_nmos w=16u l=0.5u ng=2 $ as xnc1
xn2 xn2 nd sr vss sg13_lv_nmos w=16u l=1u ng=2 m=4      $ k = 4
xr sr vss_core vss rppd w=1u l=6.5u                          $ 1.7 kohm, sets iref

* cascode gates
xpgn vcasn pgate vdd_mirror vdd sg13_lv_pmos w=4u l=0.25u       $ quarter of core current
xngn vcasn vcasn vss_core vss sg13_lv_nmos w=1u l=2u         $ keeps xn1, xn2 near 0.2 v
xngp vcasp nd vss_core vss sg13_lv_nmos w=4u l=1u            $ quarter of xn1
xpgp vcasp vcasp vdd_mirror vdd sg13_lv_pmos w=1u l=1u         $ mirror vsd near 0.2 v

* start-up
* The kick devices turn off once nd carries the reference, leaving only the pull-up of about
* 5 uA. The capacitor lifts su during a fast supply ramp. In power-down the sense device is cut
* off with the loop and xpsupd lifts su over some 10 ns, so the kick fires as pd falls after a
* long power-down, which leaves the tail references to recharge, or after one held through the
* supply ramp, which leaves the loop at zero. A 1 ns pulse leaves su below the kick threshold,
* and the held loop needs no kick.
xpsu su vss vdd vdd sg13_lv_pmos w=0.5u l=4u            $ about 5 ua pull-up
xpsupd su pdb vdd vdd sg13_lv_pmos w=0.5u l=1u          $ su at 0.27 V after a 1 ns pulse at ff, 0.78 V after 10 ns at ss
xcsu vdd su cap_cmim w=6.5u l=6.5u                      $ su at 0.67 V after a 1 ns ramp at ss, against the wiring on su
xnsense su nd vss_core vss sg13_lv_nmos w=16u l=1u ng=2 $ overpowers the pull-up once nd carries the reference, cut off by xfoot in power-down
xnsu1 pgate su kick1 vss sg13_lv_nmos w=4u l=0.13u   $ pulls pmos gates down hard, so the mirrors slew the tails
xnsu2 kick2 su nd vss sg13_lv_nmos w=4u l=0.13u         $ lifts nmos gates
xnsu3 vcasp su kick3 vss sg13_lv_nmos w=4u l=0.13u      $ turns the pmos cascodes on, which otherwise wait for nd
xkick1 kick1 pdb vss vss sg13_lv_nmos w=8u l=0.13u      $ kick switches, twice the kick devices so the kick stays strong
xkick2 kick2 pdi vdd vdd sg13_lv_pmos w=16u l=0.13u      $ pmos, twice xkick1 for the same on-resistance
xkick3 kick3 pdb vss vss sg13_lv_nmos w=8u l=0.13u      $ as xkick1

* tail reference diodes, 100 uA, and 90 uA for the doubler tails
xpt1 xpt1 pgate vdd_mirror vdd sg13_lv_pmos w=32u l=0.25u ng=4  $ twice the core mirror
xpct1 vtail_ring vcasp xpt1 vdd sg13_lv_pmos w=32u l=0.25u ng=4 $ cascode, as its mirror
xnt1 vtail_ring vtail_ring vss vss sg13_lv_nmos w=4u l=0.5u $ 25 ua/um tail reference
xpt2 xpt2 pgate vdd_mirror vdd sg13_lv_pmos w=28.8u l=0.25u ng=4 $ 90 ua, 0.9 of xpt1, holds the ip at 23 mw at tt
xpct2 vtail_dbl vcasp xpt2 vdd sg13_lv_pmos w=28.8u l=0.25u ng=4 $ as xpt2
xnt2 vtail_dbl vtail_dbl vss vss sg13_lv_nmos w=10u l=0.25u $ one finger of the doubler tail
xpt3 xpt3 pgate vdd_mirror vdd sg13_lv_pmos w=32u l=0.25u ng=4
xpct3 vb_tail vcasp xpt3 vdd sg13_lv_pmos w=32u l=0.25u ng=4
xnt3 vb_tail vb_tail vss vss sg13_lv_nmos w=4u l=0.5u

* doubler gate bias
* The doubler gates sit one diode above vss, so the pair conducts in class c and keeps
* its drain-source room under the cascode. The doubler gate stack runs at 400 uA, because
* vb_dbl charges the six 0.6 pF coupling capacitors at start-up, and the injection must be
* there when the ring starts.
xpr2 vb_dbl pgate vdd_mirror vdd sg13_lv_pmos w=128u l=0.25u ng=16 $ four core mirrors
xdr2 vb_dbl vb_dbl vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 50 ua/um, pair density

* mid-rail hold for the off trim switches
xvmid vdd vss pdi vmid vmid_buffer

* power-down
* The loop is opened at both rails, so pgate, nd and the cascode gates float and keep their
* charge. Every pmos mirror draws from vdd_mirror behind xhead, and the beta multiplier's nmos
* side returns to vss_core through xfoot. In power-down pgate follows vdd_mirror down and nd
* follows vss_core up, and both come back as the switches close, so after a short pulse the
* reference is there at once. The tail references are pulled to vss, so the ring, doubler and
* buffer tails carry no current. vb_dbl stays on its diode, because a clamp would make every
* wake recharge the six 0.6 pF doubler coupling capacitors.
* Two inverters square a slow pd edge, so the switches and the clamps change together. With
* the kick switches on pd itself, a 10 ns edge let the kick lift nd while the clamps still held
* the mirrors off, the sense device disarmed the kick, and the bias stayed off.
* Both are skewed so that pdb follows vdd and pdi stays at vss during a supply ramp with pd
* low; a lagging pdb turned the clamps on for a moment and slowed the start-up at ff.
xpdinv pdb pd vdd vdd sg13_lv_pmos w=8u l=0.13u         $ pdb follows the ramp with the kick switch gates on it
xndinv pdb pd vss vss sg13_lv_nmos w=1u l=0.13u          $ weak, so pdb stays high while vdd ramps
xpdbuf pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u        $ drives xhead, the clamps and the vmid buffer
xndbuf pdi pdb vss vss sg13_lv_nmos w=2u l=0.13u          $ stronger than xpdbuf, so pdi stays low while vdd ramps
xhead vdd_mirror pdi vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 $ 30 mv at ff with every mirror on it, the same for all
xfoot vss_core pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=2 $ under 10 mv, shifts xn1 and xr alike
xtroff vtail_ring pdi vss vss sg13_lv_nmos w=1u l=0.13u  $ ring tail off
xtdoff vtail_dbl pdi vss vss sg13_lv_nmos w=1u l=0.13u   $ doubler tails off
xtboff vb_tail pdi vss vss sg13_lv_nmos w=1u l=0.13u     $ buffer tails off

* decoupling
* The tail gates need none: each carries 0.4 to 1.6 pF of tail gate, and more would slow the
* start-up, which the ring's 10 ns budget includes. vmid has none, because the buffer's
* second pole is set by the capacitance on vmid.
xc5 vb_dbl vss cap_cmim w=13u l=13u                      $ 0.25 pf

.ends bias
