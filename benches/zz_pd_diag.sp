ilitra power-down: start with pd held through the supply ramp, a 1 ns pulse, idle current and wake
.include ilitra_bench.inc

.param pulse_run=40n wake_run=24n
.csparam pulse_run={pulse_run}
.csparam wake_run={wake_run}

.control
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n)
.include trim_search.inc

* pd is held through the supply ramp and released over 10 ns, a slow edge that the kick must
* still follow. Once locked, pd is pulsed for 1 ns, long enough to stop the bias, and the kick
* must fire as the pulse falls. pulse_run sets the run after the pulse. The lock measure needs
* the phase to have stopped moving over its last 20 reference periods. On the extracted macro
* at ss the phase still crept by about 1 degree a ns 23 ns after the pulse, slowing with a time
* constant near 12 ns, so pulse_run is 40 ns. pd is then asserted for 20 ns, long enough for the
* ring's 2.4 pF source node to settle, and released. wake_run sets the run after the release.
let release = 1.5n
let release_edge = 10n
let pulse = 22n
let pulse_fall = pulse + 1n
let assert = pulse_fall + pulse_run
let wake = assert + 20n
let stop = wake + wake_run
alterparam hold = 0
alterparam pd = 1
alterparam pd_release = $&release
alterparam pd_release_edge = $&release_edge
alterparam pd_pulse = $&pulse
alterparam pd_pulse_fall = $&pulse_fall
alterparam pd_assert = $&assert
alterparam pd_wake = $&wake
reset
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(pd) i(vsup) v(xdut.vtail_ring) v(xdut.vtail_dbl) v(xdut.vb_tail) v(xdut.vmid) v(xdut.vb_dbl) v(xdut.xbias_nd) v(xdut.xbias_pgate) v(xdut.xbuf0_bias_ref) v(xdut.xbuf0_bias_in) v(n1)
tran 1p $&stop 0 2p
wrdata powerdown_diag.txt v(pd) v(xdut.vtail_ring) v(xdut.vtail_dbl) v(xdut.vb_tail) v(xdut.vmid) v(xdut.vb_dbl) v(xdut.xbias_nd) v(xdut.xbias_pgate) v(xdut.xbuf0_bias_ref) v(xdut.xbuf0_bias_in)
wrdata powerdown_run.txt v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(pd) i(vsup)
echo "$&release $&release_edge $&pulse $&pulse_fall $&assert $&wake" > powerdown_times.txt
.endc
