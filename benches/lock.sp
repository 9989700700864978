ilitra locked at fin after trim
.include ilitra_bench.inc

.control
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(sup) i(vsup)
.include trim_search.inc
reset
tran 1p 16n 10n 2p
wrdata lock_run.txt v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n)
let supply_power = -i(vsup)*v(sup)
meas tran power_w avg supply_power from=10n to=16n
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
echo "trim_code = $&trim_code"
.endc
