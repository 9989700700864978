ilitra start-up after a 1 ns supply ramp, with the reference running
.include ilitra_bench.inc

.control
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(vdd) v(n1)
.include trim_search.inc
alterparam hold = 0
alterparam ramp = 1n
reset
tran 1p 41n 0 2p
wrdata startup_run.txt v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(vdd) v(n1)
.endc
