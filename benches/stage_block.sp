stage block, ring node n1 of the drawn core driven from a replica of n3

.param fdrive=9.9e9 swing=0.45 amp=0.25 refphase=0 code=0 probe=0 fprobe=9e9
.param t1={30/fdrive} t2={40/fdrive}

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5

* ref0 at half the ring frequency, the other references idle, all through 50 ohm
vcm cm 0 0.9
vref0p s0p cm sin(0 {amp} {fdrive/2} 0 0 {refphase})
vref0n s0n cm sin(0 {amp} {fdrive/2} 0 0 {refphase + 180})
rref0p s0p ref0_p 50
rref0n s0n ref0_n 50
rref120p cm ref120_p 50
rref120n cm ref120_n 50
rref240p cm ref240_p 50
rref240n cm ref240_n 50

* replica of n3, the node that drives g1, with an optional small probe tone
vnode3 n3swing vdd dc 0 sin(0 {swing} {fdrive} 0 0 0)
vprobe n3 n3swing dc 0 sin(0 {probe} {fprobe} 0 0 0)

xcore ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 n3 th1 th2 th3 th4 th5 th6 th7
+ vb_dbl vtail_ring vtail_dbl vmid vdd 0 ilitra_core
xl1 vdd n1 inductor_q10
xl2 vdd n2 inductor_q10
xbias vdd 0 vb_dbl vtail_ring vtail_dbl vb_tail vmid 0 bias
xbuf1 n1 out1p out1n vb_tail vdd 0 cml_buffer
xbuf2 n2 out2p out2n vb_tail vdd 0 cml_buffer

* test current into n1 for the tank's ac and noise runs
iprobe vdd n1 dc 0 ac 1

* thermometer lines at the trim code
vth1 th1 0 {vdd*(code>=1)}
vth2 th2 0 {vdd*(code>=2)}
vth3 th3 0 {vdd*(code>=3)}
vth4 th4 0 {vdd*(code>=4)}
vth5 th5 0 {vdd*(code>=5)}
vth6 th6 0 {vdd*(code>=6)}
vth7 th7 0 {vdd*(code>=7)}

.tran 1p {t2} {t1} 2p

.control
save v(n1) v(n3)
run
set wr_singlescale
set wr_vecnames
wrdata stage_run.txt v(n1) v(n3)
.endc
