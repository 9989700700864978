* cml_buffer servo loop gain, broken at the far ends of the sense resistors
* The command moves the sense resistors onto break_p and break_n. Inductors hold these at the
* outputs' levels for the operating point, and capacitors inject a differential test signal.
* The ring is not running, so the pair sits at its small-signal gain.

* supply, bias and the ring node's level through its tank
vsup sup 0 {vdd}
rsup sup vdd 0.5
xbias vdd 0 vb_dbl vtail_ring vtail_dbl vb_tail vmid 0 bias
xdut vdd clk_p clk_n vb_tail vdd 0 cml_buffer

* serializer inputs and wiring
xserp 0 clk_p 0 0 sg13_lv_nmos w=4u l=0.13u
xsern 0 clk_n 0 0 sg13_lv_nmos w=4u l=0.13u
xwirep clk_p 0 cparasitic c=20f
xwiren clk_n 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
op
let out_mv = (v(clk_p) - v(clk_n))*1e3
let idd_ua = -i(vsup)*1e6
echo "out_mv = $&out_mv"
echo "idd_ua = $&idd_ua"
ac dec 40 1e5 1e11
let loop = -(v(clk_p) - v(clk_n))/(v(xdut.break_p) - v(xdut.break_n))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_gain.txt loop_re loop_im
.endc
