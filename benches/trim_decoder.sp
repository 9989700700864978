trim decoder lines at the eight codes, loaded with the trim banks' switch gates

* supply
vsupply vdd 0 {vdd}

* code k is held from 2k to 2k + 2 ns, each bit through 1 kohm with 50 ps edges
vbit0 drive0 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
vbit1 drive1 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
vbit2 drive2 0 pulse(0 {vdd} 8n 50p 50p 7.95n 16n)
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k

xdut b0 b1 b2 th1 th2 th3 th4 th5 th6 th7 vdd 0 trim_decoder

* each line drives the switch gates of the three banks
xswitch1_1 0 th1 0 0 sg13_lv_nmos w=29.52u l=0.13u ng=8
xswitch1_2 0 th1 0 0 sg13_lv_nmos w=29.52u l=0.13u ng=8
xswitch1_3 0 th1 0 0 sg13_lv_nmos w=29.52u l=0.13u ng=8
xswitch2_1 0 th2 0 0 sg13_lv_nmos w=30.8u l=0.13u ng=8
xswitch2_2 0 th2 0 0 sg13_lv_nmos w=30.8u l=0.13u ng=8
xswitch2_3 0 th2 0 0 sg13_lv_nmos w=30.8u l=0.13u ng=8
xswitch3_1 0 th3 0 0 sg13_lv_nmos w=31.92u l=0.13u ng=8
xswitch3_2 0 th3 0 0 sg13_lv_nmos w=31.92u l=0.13u ng=8
xswitch3_3 0 th3 0 0 sg13_lv_nmos w=31.92u l=0.13u ng=8
xswitch4_1 0 th4 0 0 sg13_lv_nmos w=33.2u l=0.13u ng=8
xswitch4_2 0 th4 0 0 sg13_lv_nmos w=33.2u l=0.13u ng=8
xswitch4_3 0 th4 0 0 sg13_lv_nmos w=33.2u l=0.13u ng=8
xswitch5_1 0 th5 0 0 sg13_lv_nmos w=34.48u l=0.13u ng=8
xswitch5_2 0 th5 0 0 sg13_lv_nmos w=34.48u l=0.13u ng=8
xswitch5_3 0 th5 0 0 sg13_lv_nmos w=34.48u l=0.13u ng=8
xswitch6_1 0 th6 0 0 sg13_lv_nmos w=35.84u l=0.13u ng=8
xswitch6_2 0 th6 0 0 sg13_lv_nmos w=35.84u l=0.13u ng=8
xswitch6_3 0 th6 0 0 sg13_lv_nmos w=35.84u l=0.13u ng=8
xswitch7_1 0 th7 0 0 sg13_lv_nmos w=37.12u l=0.13u ng=8
xswitch7_2 0 th7 0 0 sg13_lv_nmos w=37.12u l=0.13u ng=8
xswitch7_3 0 th7 0 0 sg13_lv_nmos w=37.12u l=0.13u ng=8

.save v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(vdd)
.tran 2p 16n

* every line 100 ps before the code changes
.meas tran th1_code0 find v(th1) at=1.9n
.meas tran th2_code0 find v(th2) at=1.9n
.meas tran th3_code0 find v(th3) at=1.9n
.meas tran th4_code0 find v(th4) at=1.9n
.meas tran th5_code0 find v(th5) at=1.9n
.meas tran th6_code0 find v(th6) at=1.9n
.meas tran th7_code0 find v(th7) at=1.9n
.meas tran th1_code1 find v(th1) at=3.9n
.meas tran th2_code1 find v(th2) at=3.9n
.meas tran th3_code1 find v(th3) at=3.9n
.meas tran th4_code1 find v(th4) at=3.9n
.meas tran th5_code1 find v(th5) at=3.9n
.meas tran th6_code1 find v(th6) at=3.9n
.meas tran th7_code1 find v(th7) at=3.9n
.meas tran th1_code2 find v(th1) at=5.9n
.meas tran th2_code2 find v(th2) at=5.9n
.meas tran th3_code2 find v(th3) at=5.9n
.meas tran th4_code2 find v(th4) at=5.9n
.meas tran th5_code2 find v(th5) at=5.9n
.meas tran th6_code2 find v(th6) at=5.9n
.meas tran th7_code2 find v(th7) at=5.9n
.meas tran th1_code3 find v(th1) at=7.9n
.meas tran th2_code3 find v(th2) at=7.9n
.meas tran th3_code3 find v(th3) at=7.9n
.meas tran th4_code3 find v(th4) at=7.9n
.meas tran th5_code3 find v(th5) at=7.9n
.meas tran th6_code3 find v(th6) at=7.9n
.meas tran th7_code3 find v(th7) at=7.9n
.meas tran th1_code4 find v(th1) at=9.9n
.meas tran th2_code4 find v(th2) at=9.9n
.meas tran th3_code4 find v(th3) at=9.9n
.meas tran th4_code4 find v(th4) at=9.9n
.meas tran th5_code4 find v(th5) at=9.9n
.meas tran th6_code4 find v(th6) at=9.9n
.meas tran th7_code4 find v(th7) at=9.9n
.meas tran th1_code5 find v(th1) at=11.9n
.meas tran th2_code5 find v(th2) at=11.9n
.meas tran th3_code5 find v(th3) at=11.9n
.meas tran th4_code5 find v(th4) at=11.9n
.meas tran th5_code5 find v(th5) at=11.9n
.meas tran th6_code5 find v(th6) at=11.9n
.meas tran th7_code5 find v(th7) at=11.9n
.meas tran th1_code6 find v(th1) at=13.9n
.meas tran th2_code6 find v(th2) at=13.9n
.meas tran th3_code6 find v(th3) at=13.9n
.meas tran th4_code6 find v(th4) at=13.9n
.meas tran th5_code6 find v(th5) at=13.9n
.meas tran th6_code6 find v(th6) at=13.9n
.meas tran th7_code6 find v(th7) at=13.9n
.meas tran th1_code7 find v(th1) at=15.9n
.meas tran th2_code7 find v(th2) at=15.9n
.meas tran th3_code7 find v(th3) at=15.9n
.meas tran th4_code7 find v(th4) at=15.9n
.meas tran th5_code7 find v(th5) at=15.9n
.meas tran th6_code7 find v(th6) at=15.9n
.meas tran th7_code7 find v(th7) at=15.9n
.meas tran supply_v find v(vdd) at=15.9n

.end
