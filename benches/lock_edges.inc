* lock-edge bisection, run inside a control section after the trim search
* The caller names the state file in the variable edge_state. The loop variables live in the
* const plot, because a vector made in a tran plot is lost at the next tran.
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n)
shell rm -f $edge_state
setplot const
let edge_runs = 0
let edge_fin = -1
set next_fin = `python3 $ROOT/ilitra/edges.py step none $edge_state`
let edge_fin = $next_fin
while edge_fin > 0 & edge_runs < 14
  alterparam fin = $&edge_fin
  reset
  tran 1p 16n 10n 2p
  wrdata edge_run.txt v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n)
  setplot const
  unset next_fin
  let edge_runs = edge_runs + 1
  set next_fin = `python3 $ROOT/ilitra/edges.py step edge_run.txt $edge_state`
  let edge_fin = -1
  let edge_fin = $next_fin
end
