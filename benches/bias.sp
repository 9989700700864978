bias reference start-up after a supply ramp

.param ramp=1e-9
.param tstop={3.2*ramp+300n}

* supply
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vdd_pin 0.5
vidd vdd_pin vdd_blk 0
vload vload 0 pwl(0 0 {ramp} {vdd})

xdut vdd_blk 0 vb_dbl vtail_ring vtail_dbl vb_tail vmid 0 bias

* reference monitor
xmon mon vtail_ring 0 0 sg13_lv_nmos w=4u l=0.5u
vmon vload mon 0

* tail loads
xtail_ring vload vtail_ring 0 0 sg13_lv_nmos w=200u l=0.5u ng=20
xtail_dbl1 vload vtail_dbl 0 0 sg13_lv_nmos w=80u l=0.5u ng=20
xtail_dbl2 vload vtail_dbl 0 0 sg13_lv_nmos w=80u l=0.5u ng=20
xtail_dbl3 vload vtail_dbl 0 0 sg13_lv_nmos w=80u l=0.5u ng=20
xtail_buf1 vload vb_tail 0 0 sg13_lv_nmos w=120u l=0.5u ng=12
xtail_buf2 vload vb_tail 0 0 sg13_lv_nmos w=120u l=0.5u ng=12
xtail_buf3 vload vb_tail 0 0 sg13_lv_nmos w=120u l=0.5u ng=12

* doubler gates
xrd1 vb_dbl gd1 0 rppd w=0.5u l=3.8u
xrd2 vb_dbl gd2 0 rppd w=0.5u l=3.8u
xrd3 vb_dbl gd3 0 rppd w=0.5u l=3.8u
xrd4 vb_dbl gd4 0 rppd w=0.5u l=3.8u
xrd5 vb_dbl gd5 0 rppd w=0.5u l=3.8u
xrd6 vb_dbl gd6 0 rppd w=0.5u l=3.8u
xmd1 0 gd1 0 0 sg13_lv_nmos w=48u l=0.13u ng=12
xmd2 0 gd2 0 0 sg13_lv_nmos w=48u l=0.13u ng=12
xmd3 0 gd3 0 0 sg13_lv_nmos w=48u l=0.13u ng=12
xmd4 0 gd4 0 0 sg13_lv_nmos w=48u l=0.13u ng=12
xmd5 0 gd5 0 0 sg13_lv_nmos w=48u l=0.13u ng=12
xmd6 0 gd6 0 0 sg13_lv_nmos w=48u l=0.13u ng=12

* trim switch hold resistors at code 7
* Each resistor stands for the seven holds of one bank in parallel (about 3.2 kohm), and each
* switch for its seven on switches.
xrt1 vmid td1 0 rppd w=3.5u l=43.4u
xrt2 vmid td2 0 rppd w=3.5u l=43.4u
xrt3 vmid td3 0 rppd w=3.5u l=43.4u
xst1 td1 vload 0 0 sg13_lv_nmos w=232.88u l=0.13u ng=56
xst2 td2 vload 0 0 sg13_lv_nmos w=232.88u l=0.13u ng=56
xst3 td3 vload 0 0 sg13_lv_nmos w=232.88u l=0.13u ng=56

.tran {tstop/2000} {tstop}
.save i(vmon) i(vidd) v(vtail_ring) v(vtail_dbl) v(vb_tail) v(vb_dbl) v(vmid)

* averages over the last 20 ns
.control
run
let tend = time[length(time)-1]
let tbegin = tend - 20n
meas tran iref avg i(vmon) from=$&tbegin to=$&tend
meas tran idd avg i(vidd) from=$&tbegin to=$&tend
meas tran vtail_ring_v avg v(vtail_ring) from=$&tbegin to=$&tend
meas tran vtail_dbl_v avg v(vtail_dbl) from=$&tbegin to=$&tend
meas tran vb_tail_v avg v(vb_tail) from=$&tbegin to=$&tend
meas tran vb_dbl_v avg v(vb_dbl) from=$&tbegin to=$&tend
meas tran vmid_v avg v(vmid) from=$&tbegin to=$&tend
meas tran t_reference when i(vmon)=50u rise=1
let t_reference_ns = t_reference*1e9
echo "t_reference_ns = $&t_reference_ns"
let iref_ua = iref*1e6
let idd_ma = idd*1e3
echo "iref_ua = $&iref_ua"
echo "idd_ma = $&idd_ma"
.endc

.end
