doubler block, 2f injection current into a ring node replica

.include reference.inc
.param swing=0.4
.csparam fin={fin}
.csparam t1={15/fin}
.csparam t2={25/fin}

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5

* tail and gate bias from the ip's own bias block, so the block follows its corner
xbias vdd 0 vb vtail_ring vtail vb_tail vmid 0 bias

* ring node replica, trough on the current peak
vring tank vdd dc 0 ac 1 sin(0 {swing} {2*fin} 0 0 90)
vammeter tank out 0

xdut ref0_p ref0_n out vb vtail vdd 0 doubler

.tran 1p 5n 0 1p

.control
save i(vammeter) v(out) v(vdd) v(vb) v(vtail)
+ v(xdut.gatep) v(xdut.gaten) v(xdut.drain) v(xdut.source)
+ @n.xdut.xtail.nsg13_lv_nmos[vdss]
run

* demodulate over ten reference periods after 3 ns
let iout = i(vammeter)
let vswing = v(out) - v(vdd)
let c1 = iout*cos(2*pi*fin*time)
let s1 = iout*sin(2*pi*fin*time)
let c2 = iout*cos(4*pi*fin*time)
let s2 = iout*sin(4*pi*fin*time)
let vc2 = vswing*cos(4*pi*fin*time)
let vs2 = vswing*sin(4*pi*fin*time)
meas tran idc avg iout from=$&t1 to=$&t2
meas tran ic1 integ c1 from=$&t1 to=$&t2
meas tran is1 integ s1 from=$&t1 to=$&t2
meas tran ic2 integ c2 from=$&t1 to=$&t2
meas tran is2 integ s2 from=$&t1 to=$&t2
meas tran vc2int integ vc2 from=$&t1 to=$&t2
meas tran vs2int integ vs2 from=$&t1 to=$&t2

* device stress, bulk junctions apart
let pair_gd = v(xdut.gatep) - v(xdut.drain)
let pair_gs = v(xdut.gatep) - v(xdut.source)
let pair_ds = v(xdut.drain) - v(xdut.source)
let cascode_dg = v(out) - v(vdd)
let cascode_ds = v(out) - v(xdut.drain)
let cascode_gs = v(vdd) - v(xdut.drain)
meas tran pair_gd_max max pair_gd from=$&t1 to=$&t2
meas tran pair_gd_min min pair_gd from=$&t1 to=$&t2
meas tran pair_gs_max max pair_gs from=$&t1 to=$&t2
meas tran pair_gs_min min pair_gs from=$&t1 to=$&t2
meas tran pair_ds_max max pair_ds from=$&t1 to=$&t2
meas tran pair_ds_min min pair_ds from=$&t1 to=$&t2
meas tran cascode_dg_max max cascode_dg from=$&t1 to=$&t2
meas tran cascode_ds_max max cascode_ds from=$&t1 to=$&t2
meas tran cascode_gs_max max cascode_gs from=$&t1 to=$&t2
meas tran source_avg avg v(xdut.source) from=$&t1 to=$&t2
meas tran source_min min v(xdut.source) from=$&t1 to=$&t2
meas tran tail_vdsat avg @n.xdut.xtail.nsg13_lv_nmos[vdss] from=$&t1 to=$&t2
meas tran out_max max v(out) from=$&t1 to=$&t2
meas tran vb_avg avg v(vb) from=$&t1 to=$&t2

* same run without drive, so the difference is the injected current
alterparam amp=0
reset
run
let iout = i(vammeter)
let c2 = iout*cos(4*pi*fin*time)
let s2 = iout*sin(4*pi*fin*time)
meas tran ic2idle integ c2 from=$&t1 to=$&t2
meas tran is2idle integ s2 from=$&t1 to=$&t2

let span = t2 - t1
let i2f = tran1.ic2 - ic2idle + j(tran1.is2 - is2idle)
let vout2f = tran1.vc2int + j(tran1.vs2int)
let idc_ma = 1e3*tran1.idc
let i1f_ma = 1e3*2/span*sqrt(tran1.ic1^2 + tran1.is1^2)
let i2f_ma = 1e3*2/span*mag(i2f)
let i2f_total_ma = 1e3*2/span*sqrt(tran1.ic2^2 + tran1.is2^2)
let ratio = i2f_ma/idc_ma
let phase_deg = 180/pi*(ph(i2f) - ph(vout2f))
let pair_dg = -tran1.pair_gd_min
let pair_sg = -tran1.pair_gs_min
let vmax = tran1.cascode_ds_max
let vmax = vmax + (tran1.cascode_gs_max - vmax)*(tran1.cascode_gs_max gt vmax)
let vmax = vmax + (tran1.cascode_dg_max - vmax)*(tran1.cascode_dg_max gt vmax)
let vmax = vmax + (tran1.pair_ds_max - vmax)*(tran1.pair_ds_max gt vmax)
let vmax = vmax + (tran1.pair_gs_max - vmax)*(tran1.pair_gs_max gt vmax)
let vmax = vmax + (tran1.pair_gd_max - vmax)*(tran1.pair_gd_max gt vmax)
let vmax = vmax + (pair_dg - vmax)*(pair_dg gt vmax)
let vmax = vmax + (pair_sg - vmax)*(pair_sg gt vmax)
echo "i2f_ma = $&i2f_ma"
echo "i1f_ma = $&i1f_ma"
echo "idc_ma = $&idc_ma"
echo "ratio = $&ratio"
echo "i2f_total_ma = $&i2f_total_ma"
echo "phase_deg = $&phase_deg"
echo "vstress_max_v = $&vmax"

* tail saturation margin at the source's lowest point
let tail_room_v = tran1.source_min - tran1.tail_vdsat
echo "tail_room_v = $&tail_room_v"

* output admittance at the bias point
ac lin 1 10e9 10e9
let cout_ff = 1e15*imag(i(vammeter))/(2*pi*10e9)
let rout_kohm = 1e-3/real(i(vammeter))
echo "cout_ff = $&cout_ff"
echo "rout_kohm = $&rout_kohm"
.endc

.end
