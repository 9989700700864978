ilitra macro with pd asserted from power-up: supply current
.include ilitra_bench.inc

.param pd=1

* pd follows the supply from the start, so the bias never starts; 30 ns lets the ring's 2.4 pF
* source node and the decoupling settle before the 10 ns average
.control
save i(vsup)
tran 10p 40n 0 50p
meas tran supply_a avg i(vsup) from=30n to=40n
let i_pd_ua = -supply_a*1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
