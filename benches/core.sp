ilitra_core with its tanks, bias, supply, thermometer lines and buffer input loads
.include ../cells/ilitra_core.spice
.include ../cells/bias.spice
.include ../cells/vmid_buffer.spice

.param b0=0 b1=0 b2=0

* supply through 0.5 ohm with the 20 pf of decoupling that ilitra carries
vsup sup 0 {vdd}
rsup sup vdd 0.5
xdecap1 vdd 0 cap_cmim w=58u l=58u
xdecap2 vdd 0 cap_cmim w=58u l=58u
xdecap3 vdd 0 cap_cmim w=58u l=58u
xdecap4 vdd 0 cap_cmim w=58u l=58u

.include reference.inc

* thermometer lines from a static driver, code k = b0 + 2 b1 + 4 b2 asserts th1 to thk
vth1 t1 0 {vdd*((b0 + 2*b1 + 4*b2) >= 1 ? 1 : 0)}
vth2 t2 0 {vdd*((b0 + 2*b1 + 4*b2) >= 2 ? 1 : 0)}
vth3 t3 0 {vdd*((b0 + 2*b1 + 4*b2) >= 3 ? 1 : 0)}
vth4 t4 0 {vdd*((b0 + 2*b1 + 4*b2) >= 4 ? 1 : 0)}
vth5 t5 0 {vdd*((b0 + 2*b1 + 4*b2) >= 5 ? 1 : 0)}
vth6 t6 0 {vdd*((b0 + 2*b1 + 4*b2) >= 6 ? 1 : 0)}
vth7 t7 0 {vdd*((b0 + 2*b1 + 4*b2) >= 7 ? 1 : 0)}
rth1 t1 th1 1k
rth2 t2 th2 1k
rth3 t3 th3 1k
rth4 t4 th4 1k
rth5 t5 th5 1k
rth6 t6 th6 1k
rth7 t7 th7 1k

xcore ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 n3 th1 th2 th3 th4 th5 th6 th7
+ vb_dbl vtail_ring vtail_dbl vmid vdd 0 ilitra_core
xl1 vdd n1 inductor_q10
xl2 vdd n2 inductor_q10
xl3 vdd n3 inductor_q10
xbias vdd 0 vb_dbl vtail_ring vtail_dbl vb_tail vmid 0 bias

* buffer inputs: coupling capacitor, gate resistor, held reference gate and the pair's gates
* The gate resistors go to vdd, about 0.1 V above the servo's bias, which moves the gate load little.
* Named as the clocks they become, so the trim search and the lock figures read them.
xcin0 n1 clk0_p cap_cmim w=6.5u l=6.5u
xrin0 vdd clk0_p 0 rppd w=0.5u l=38u
xrref0 vdd clk0_n 0 rppd w=0.5u l=9.5u
xcref0 clk0_n 0 cap_cmim w=12u l=12u
xgin0 0 clk0_p 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
xgref0 0 clk0_n 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
xcin120 n3 clk120_p cap_cmim w=6.5u l=6.5u
xrin120 vdd clk120_p 0 rppd w=0.5u l=38u
xrref120 vdd clk120_n 0 rppd w=0.5u l=9.5u
xcref120 clk120_n 0 cap_cmim w=12u l=12u
xgin120 0 clk120_p 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
xgref120 0 clk120_n 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
xcin240 n2 clk240_p cap_cmim w=6.5u l=6.5u
xrin240 vdd clk240_p 0 rppd w=0.5u l=38u
xrref240 vdd clk240_n 0 rppd w=0.5u l=9.5u
xcref240 clk240_n 0 cap_cmim w=12u l=12u
xgin240 0 clk240_p 0 0 sg13_lv_nmos w=12u l=0.13u ng=4
xgref240 0 clk240_n 0 0 sg13_lv_nmos w=12u l=0.13u ng=4

.control
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(n1) v(n2) v(n3)
+ v(xcore.xring.g1) v(xcore.xring.g2) v(xcore.xring.g3) v(xcore.xring.src)
+ v(xcore.xtrim1.d1) v(xcore.xtrim1.d2) v(xcore.xtrim1.d3) v(xcore.xtrim1.d4) v(xcore.xtrim1.d5) v(xcore.xtrim1.d6) v(xcore.xtrim1.d7)
+ v(xcore.xtrim2.d1) v(xcore.xtrim2.d2) v(xcore.xtrim2.d3) v(xcore.xtrim2.d4) v(xcore.xtrim2.d5) v(xcore.xtrim2.d6) v(xcore.xtrim2.d7)
+ v(xcore.xtrim3.d1) v(xcore.xtrim3.d2) v(xcore.xtrim3.d3) v(xcore.xtrim3.d4) v(xcore.xtrim3.d5) v(xcore.xtrim3.d6) v(xcore.xtrim3.d7)
.include trim_search.inc
reset
tran 1p 25n 15n 2p
wrdata core_run.txt v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n)
+ v(n1) v(n2) v(n3) v(xcore.xring.g1) v(xcore.xring.g2) v(xcore.xring.g3) v(xcore.xring.src)
+ v(xcore.xtrim1.d1) v(xcore.xtrim1.d2) v(xcore.xtrim1.d3) v(xcore.xtrim1.d4) v(xcore.xtrim1.d5) v(xcore.xtrim1.d6) v(xcore.xtrim1.d7)
+ v(xcore.xtrim2.d1) v(xcore.xtrim2.d2) v(xcore.xtrim2.d3) v(xcore.xtrim2.d4) v(xcore.xtrim2.d5) v(xcore.xtrim2.d6) v(xcore.xtrim2.d7)
+ v(xcore.xtrim3.d1) v(xcore.xtrim3.d2) v(xcore.xtrim3.d3) v(xcore.xtrim3.d4) v(xcore.xtrim3.d5) v(xcore.xtrim3.d6) v(xcore.xtrim3.d7)
echo "trim_code = $&trim_code"
.endc
