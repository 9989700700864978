.subckt cml_buffer in outp outn vb_tail vdd vss

* input coupling
* The bottom plate (minus) faces the gate, so its substrate capacitance stays off the tank.
xcin in gate_in cap_cmim w=6.5u l=6.5u             $ 64 ff, 0.7 of the swing reaches the gate
xrin bias_in gate_in vss rppd w=0.5u l=38u         $ 20 kohm, light damping of the tank

* reference gate, held by the servo's load
xcref bias_ref vss cap_cmim w=12u l=12u            $ 0.22 pf, 73 ohm at 10 ghz against 1 kohm of gate

* pair, split tail and source degeneration
* Each side has its own tail, and the sources meet through rppd in parallel with a MIM. The
* MIM shorts the degeneration at 10 GHz, while at DC it cuts the gain about three times.
xm1 outn gate_in src_n vss sg13_lv_nmos w=12u l=0.13u ng=4     $ gain against input load
xm2 outp bias_ref src_p vss sg13_lv_nmos w=12u l=0.13u ng=4
xmtail1 src_n vb_tail vss vss sg13_lv_nmos w=60u l=0.5u ng=15  $ 1.5 ma, 4 um fingers as the reference
xmtail2 src_p vb_tail vss vss sg13_lv_nmos w=60u l=0.5u ng=15
xrdeg src_n src_p vss rppd w=2u l=3u                           $ about 430 ohm, gm rs/2 near 2.5
xcdeg src_n src_p cap_cmim w=18u l=18u                         $ 0.49 pf, zero near 750 mhz

* loads
xrp vdd outp vss rppd w=4u l=2.6u                  $ about 185 ohm, 4 um wide for 1.5 ma
xrn vdd outn vss rppd w=4u l=2.6u

* duty-cycle servo
* The pair's gate biases come from the loads of a sense pair that compares the averages of
* outp and outn, so the pair's offset is cut about twice. The single-ended drive leaves the
* differential output about 28 mV high on average at 50% duty at every corner, so the sense
* pair is unequal and balances near that offset. The loads sit about 0.1 V under vdd, which
* keeps the pair's sources high enough for the tails at ss, and settle the loop within 2 ns.
xrsp outp sense_p vss rppd w=0.5u l=3.8u           $ 2 kohm, 1% of the load, filters 10 ghz with the sense gates
xrsn outn sense_n vss rppd w=0.5u l=3.8u
xsp bias_in sense_p servo_tail vss sg13_lv_nmos w=20u l=2u ng=20    $ weak inversion, 40 um2 for matching
xsn bias_ref sense_n servo_tail vss sg13_lv_nmos w=29u l=2u ng=29    $ 1.45 times xsp in unit fingers, sets the 28 mv target
xst servo_tail vb_tail vss vss sg13_lv_nmos w=1.2u l=0.5u      $ 30 ua at the tail reference density
xrlp vdd bias_in vss rppd w=0.5u l=28u             $ 15 kohm, about 0.1 v drop at ss
xrln vdd bias_ref vss rppd w=0.5u l=28u

.ends cml_buffer
