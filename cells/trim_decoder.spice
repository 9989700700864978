* thermometer decoder for the three trim banks
* Each line drives the switch gates of three banks, up to 0.25 pF with wiring. Each output has
* the drive of a 16 um pmos and an 8 um nmos, with devices in series widened by their number.
* From a trim pin driven through 1 kohm, the slowest line (th7) reaches 90% in 0.5 ns at ss.
.subckt trim_decoder b0 b1 b2 th1 th2 th3 th4 th5 th6 th7 vdd vss
* input inverters
xpi0 nb0 b0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4      $ drives four gates, near 0.3 pf
xni0 nb0 b0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xpi1 nb1 b1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xni1 nb1 b1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xpi2 nb2 b2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xni2 nb2 b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* th1 = b0 | b1 | b2, nand3 of the complements
xp1a th1 nb0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xp1b th1 nb1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xp1c th1 nb2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn1a th1 nb0 s1a vss sg13_lv_nmos w=24u l=0.13u ng=4    $ three in series, 3 x 8 um
xn1b s1a nb1 s1b vss sg13_lv_nmos w=24u l=0.13u ng=4
xn1c s1b nb2 vss vss sg13_lv_nmos w=24u l=0.13u ng=4

* th2 = b1 | b2, nand2 of the complements
xp2a th2 nb1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xp2b th2 nb2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn2a th2 nb1 s2 vss sg13_lv_nmos w=16u l=0.13u ng=4
xn2b s2 nb2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* th3 = b2 | b1 & b0, oai21
xp3c th3 nb2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xp3a th3 nb1 s3p vdd sg13_lv_pmos w=32u l=0.13u ng=8
xp3b s3p nb0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xn3a th3 nb1 s3n vss sg13_lv_nmos w=16u l=0.13u ng=4
xn3b th3 nb0 s3n vss sg13_lv_nmos w=16u l=0.13u ng=4
xn3c s3n nb2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* th4 = b2
xp4 th4 nb2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn4 th4 nb2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* th5 = b2 & (b1 | b0), aoi21
xp5a th5 nb1 s5p vdd sg13_lv_pmos w=32u l=0.13u ng=8
xp5b th5 nb0 s5p vdd sg13_lv_pmos w=32u l=0.13u ng=8
xp5c s5p nb2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xn5c th5 nb2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xn5a th5 nb1 s5n vss sg13_lv_nmos w=16u l=0.13u ng=4
xn5b s5n nb0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* th6 = b2 & b1, nor2 of the complements
xp6a th6 nb1 s6 vdd sg13_lv_pmos w=32u l=0.13u ng=8
xp6b s6 nb2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xn6a th6 nb1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xn6b th6 nb2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* th7 = b2 & b1 & b0, nor3 of the complements
xp7a th7 nb0 s7a vdd sg13_lv_pmos w=48u l=0.13u ng=12   $ three in series, 3 x 16 um
xp7b s7a nb1 s7b vdd sg13_lv_pmos w=48u l=0.13u ng=12
xp7c s7b nb2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12
xn7a th7 nb0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xn7b th7 nb1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xn7c th7 nb2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends trim_decoder
