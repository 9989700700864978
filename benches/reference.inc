.param fin=5e9 amp=0.25 vcm=0.9 damp=0 dphi=0 tstep=1
.param gain0=1 gain120=1 gain240=1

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
