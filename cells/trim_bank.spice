* 3-bit switched mim bank for one ring node
* Switched weights near 1 : 2.04 : 4.16, which keep every step within 2% at the largest span
* in a tank of constant q; the inductor series loss makes the upper steps smaller here.
.subckt trim_bank t b0 b1 b2 vmid vss
* bit 0
xc0 t d0 cap_cmim w=3.2u l=3.2u         $ 16 ff, near 3.9% of the node switched with the off switch in series
xs0 d0 b0 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=2   $ 80 ohm on, branch q near 12
xr0 d0 vmid vss rppd w=0.5u l=30u       $ 16 kohm, holds the off drain at mid-rail and settles it in about 1 ns

* bit 1
xc1 t d1 cap_cmim w=4.4u l=4.4u         $ 30 ff, about 2.04 units switched
xs1 d1 b1 vss vss sg13_lv_nmos w=15.2u l=0.13u ng=4  $ twice bit 0, same branch q
xr1 d1 vmid vss rppd w=0.5u l=30u

* bit 2
xc2 t d2 cap_cmim w=6.1u l=6.1u         $ 57 ff, about 4.16 units switched
xs2 d2 b2 vss vss sg13_lv_nmos w=28.8u l=0.13u ng=8  $ four times bit 0 in width
xr2 d2 vmid vss rppd w=0.5u l=30u
.ends trim_bank
