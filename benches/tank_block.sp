tank block, one ring node of the drawn core with the ring opened at n3

.param code=0 fstart=7e9 fstop=13e9
.csparam fstart={fstart}
.csparam fstop={fstop}

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5

* references idle at their common mode through 50 ohm
vcm cm 0 0.9
rref0p cm ref0_p 50
rref0n cm ref0_n 50
rref120p cm ref120_p 50
rref120n cm ref120_n 50
rref240p cm ref240_p 50
rref240n cm ref240_n 50

* n3 is tied to vdd, its dc level, so g1 gets no drive and stage 1 adds only its loading
xcore ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 vdd th1 th2 th3 th4 th5 th6 th7
+ vb_dbl vtail_ring vtail_dbl vmid vdd 0 ilitra_core
xl1 vdd n1 inductor_q10
xl2 vdd n2 inductor_q10
xbias vdd 0 vb_dbl vtail_ring vtail_dbl vb_buf vb_tail vmid bias
xbuf1 n1 out1p out1n vb_buf vb_tail vdd 0 cml_buffer
xbuf2 n2 out2p out2n vb_buf vb_tail vdd 0 cml_buffer

* thermometer lines at the trim code
vth1 th1 0 {vdd*(code>=1)}
vth2 th2 0 {vdd*(code>=2)}
vth3 th3 0 {vdd*(code>=3)}
vth4 th4 0 {vdd*(code>=4)}
vth5 th5 0 {vdd*(code>=5)}
vth6 th6 0 {vdd*(code>=6)}
vth7 th7 0 {vdd*(code>=7)}

* test current into n1
iprobe vdd n1 dc 0 ac 1

.control
ac lin 241 $&fstart $&fstop
set wr_singlescale
set wr_vecnames
wrdata tank_z.txt real(v(n1)) imag(v(n1))
.endc
