* two-finger device with alternating drains, a third finger on another gate, split wiring
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a h b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=3u l=0.13u pre_layout=0
X3 a b vss rppd l=10u w=0.5u b=0
Cw0 a vss 1.5e-15
Cw1 vss a 2.5f
Cw2 a b 1e-15
.ends cell
