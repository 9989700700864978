* lumped tank inductor, q = 10 at 10 ghz, kept outside the drawn core
.subckt inductor_q10 a b l=1.5n
rseries a mid r={2*3.14159265*10e9*l/10}
lseries mid b {l}
.ends inductor_q10
