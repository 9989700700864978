ilitra free-running frequency at each trim code
.include ilitra_bench.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk0_p) v(clk0_n) v(xdut.vmid)
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam damp = 2e9
  reset
  tran 1p 4n 1.5n 2p
  wrdata trim_code_$&code v(clk0_p) v(clk0_n) v(xdut.vmid)
  let code = code + 1
end
.endc
