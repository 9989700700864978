* lumped tank inductor, q = 10 at 10 ghz, kept outside the drawn core
* Every tank takes the default value, so the IP and the block benches change together.
* 1.3 nh because the drawn node carries 70 ff of wiring; rp = q wl near 820 ohm
.subckt inductor_q10 a b l=1.3n
rseries a mid r={2*3.14159265*10e9*l/10}
lseries mid b {l}
.ends inductor_q10
