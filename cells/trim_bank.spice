* 3-bit switched mim bank for one ring node
.subckt trim_bank t b0 b1 b2 vmid vss
* bit 0
xc0 t d0 cap_cmim w=2.85u l=2.85u       $ 12.6 ff, about 9 ff switched with the off switch in series
xs0 d0 b0 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=2   $ 100 ohm on, branch q near 13
xr0 d0 vmid vss rppd w=0.5u l=120u      $ 62 kohm, holds the off drain at mid-rail

* bit 1
xc1 t d1 cap_cmim w=4.05u l=4.05u       $ twice bit 0 with its perimeter
xs1 d1 b1 vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4
xr1 d1 vmid vss rppd w=0.5u l=120u

* bit 2
xc2 t d2 cap_cmim w=5.8u l=5.8u         $ four times bit 0
xs2 d2 b2 vss vss sg13_lv_nmos w=26.4u l=0.13u ng=8
xr2 d2 vmid vss rppd w=0.5u l=120u
.ends trim_bank
