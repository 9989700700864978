* binary to thermometer decoder for the trim banks, code k asserts th1 to thk
* Static cmos, each line a gate and an inverter. The lines drive 3 switch gates of up to
* 27 um in total and settle within the operating point, so minimum-length devices of 2 um do.
.subckt trim_decoder b0 b1 b2 th1 th2 th3 th4 th5 th6 th7 vdd vss
* th1 = b0 | b1 | b2
xp1a x1a b0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp1b x1b b1 x1a vdd sg13_lv_pmos w=2u l=0.13u
xp1c n1 b2 x1b vdd sg13_lv_pmos w=2u l=0.13u
xn1a n1 b0 vss vss sg13_lv_nmos w=1u l=0.13u
xn1b n1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1c n1 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xpi1 th1 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xni1 th1 n1 vss vss sg13_lv_nmos w=2u l=0.13u

* th2 = b1 | b2
xp2a x2a b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2b n2 b2 x2a vdd sg13_lv_pmos w=2u l=0.13u
xn2a n2 b1 vss vss sg13_lv_nmos w=1u l=0.13u
xn2b n2 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xpi2 th2 n2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xni2 th2 n2 vss vss sg13_lv_nmos w=2u l=0.13u

* th3 = b2 | b1 & b0
xp3a x3a b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp3b n3 b1 x3a vdd sg13_lv_pmos w=2u l=0.13u
xp3c n3 b0 x3a vdd sg13_lv_pmos w=2u l=0.13u
xn3a n3 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xn3b n3 b1 x3b vss sg13_lv_nmos w=1u l=0.13u
xn3c x3b b0 vss vss sg13_lv_nmos w=1u l=0.13u
xpi3 th3 n3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xni3 th3 n3 vss vss sg13_lv_nmos w=2u l=0.13u

* th4 = b2
xp4 n4 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn4 n4 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xpi4 th4 n4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xni4 th4 n4 vss vss sg13_lv_nmos w=2u l=0.13u

* th5 = b2 & (b1 | b0)
xp5a n5 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp5b x5a b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp5c n5 b0 x5a vdd sg13_lv_pmos w=2u l=0.13u
xn5a n5 b2 x5b vss sg13_lv_nmos w=1u l=0.13u
xn5b x5b b1 vss vss sg13_lv_nmos w=1u l=0.13u
xn5c x5b b0 vss vss sg13_lv_nmos w=1u l=0.13u
xpi5 th5 n5 vdd vdd sg13_lv_pmos w=4u l=0.13u
xni5 th5 n5 vss vss sg13_lv_nmos w=2u l=0.13u

* th6 = b2 & b1
xp6a n6 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp6b n6 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn6a n6 b2 x6a vss sg13_lv_nmos w=1u l=0.13u
xn6b x6a b1 vss vss sg13_lv_nmos w=1u l=0.13u
xpi6 th6 n6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xni6 th6 n6 vss vss sg13_lv_nmos w=2u l=0.13u

* th7 = b2 & b1 & b0
xp7a n7 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp7b n7 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp7c n7 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn7a n7 b2 x7a vss sg13_lv_nmos w=1u l=0.13u
xn7b x7a b1 x7b vss sg13_lv_nmos w=1u l=0.13u
xn7c x7b b0 vss vss sg13_lv_nmos w=1u l=0.13u
xpi7 th7 n7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xni7 th7 n7 vss vss sg13_lv_nmos w=2u l=0.13u
.ends trim_decoder
