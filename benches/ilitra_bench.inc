* ilitra in its application: supply, three-phase reference, trim drivers, serializer loads
.include ../cells/ilitra.spice

.param fin=5e9 amp=0.25 vcm=0.9 damp=0 dphi=0 tstep=1 b0=0 b1=0 b2=0
.param gain0=1 gain120=1 gain240=1
.param hold=1 ramp=1n

* supply, flat at vdd for hold = 1, ramped from zero for hold = 0
vsup sup 0 pwl(0 {vdd*hold} {ramp} {vdd})
rsup sup vdd 0.5

* reference through 50 ohm
* Each side is a sinusoid that can decay (damp, to seed the ring for a free-running run) and
* take a phase step of dphi degrees, ramped over 20 ps from tstep. The gains set each phase's
* drive apart, for single-phase injection.
bref0p s0p 0 v={vcm} + {amp*gain0}*exp(-{damp}*time)*sin(2*pi*{fin}*time + min(max((time-{tstep})/20p, 0), 1)*{dphi}*pi/180)
bref0n s0n 0 v={vcm} - {amp*gain0}*exp(-{damp}*time)*sin(2*pi*{fin}*time + min(max((time-{tstep})/20p, 0), 1)*{dphi}*pi/180)
bref120p s120p 0 v={vcm} + {amp*gain120}*exp(-{damp}*time)*sin(2*pi*{fin}*time - 2*pi/3 + min(max((time-{tstep})/20p, 0), 1)*{dphi}*pi/180)
bref120n s120n 0 v={vcm} - {amp*gain120}*exp(-{damp}*time)*sin(2*pi*{fin}*time - 2*pi/3 + min(max((time-{tstep})/20p, 0), 1)*{dphi}*pi/180)
bref240p s240p 0 v={vcm} + {amp*gain240}*exp(-{damp}*time)*sin(2*pi*{fin}*time - 4*pi/3 + min(max((time-{tstep})/20p, 0), 1)*{dphi}*pi/180)
bref240n s240n 0 v={vcm} - {amp*gain240}*exp(-{damp}*time)*sin(2*pi*{fin}*time - 4*pi/3 + min(max((time-{tstep})/20p, 0), 1)*{dphi}*pi/180)
rref0p s0p ref0_p 50
rref0n s0n ref0_n 50
rref120p s120p ref120_p 50
rref120n s120n ref120_n 50
rref240p s240p ref240_p 50
rref240n s240n ref240_n 50

* trim bits from a static driver
vtrim0 t0 0 {b0*vdd}
vtrim1 t1 0 {b1*vdd}
vtrim2 t2 0 {b2*vdd}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k

xdut ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n trim0 trim1 trim2
+ clk0_p clk0_n clk120_p clk120_n clk240_p clk240_n vdd 0 ilitra

* serializer inputs
xser0p 0 clk0_p 0 0 sg13_lv_nmos w=4u l=0.13u
xser0n 0 clk0_n 0 0 sg13_lv_nmos w=4u l=0.13u
xser120p 0 clk120_p 0 0 sg13_lv_nmos w=4u l=0.13u
xser120n 0 clk120_n 0 0 sg13_lv_nmos w=4u l=0.13u
xser240p 0 clk240_p 0 0 sg13_lv_nmos w=4u l=0.13u
xser240n 0 clk240_n 0 0 sg13_lv_nmos w=4u l=0.13u
