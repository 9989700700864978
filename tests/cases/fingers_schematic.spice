* schematic of the fingers case: one leaf cell, used twice, with an internal net
.subckt leaf a b g vss
xm1 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 a h b vss sg13_lv_nmos w=3u l=0.13u
xr a b vss rppd w=0.5u l=10u
.ends leaf
.subckt top a b g vss
xone a b g vss leaf
.ends top
.subckt twice a b g vss
xone a b g vss leaf
xtwo a b g vss leaf
.ends twice
