* thermometer-coded switched mim bank for one ring node
* Provisional sizes: seven units in a geometric progression near 1.09, each switch scaled with
* its capacitor so that every branch keeps the same q.
.subckt trim_bank t th1 th2 th3 th4 th5 th6 th7 vmid vss
* units
xc1 t d1 cap_cmim w=2.5u l=2.5u          $ about 10 ff
xc2 t d2 cap_cmim w=2.6u l=2.6u
xc3 t d3 cap_cmim w=2.75u l=2.75u
xc4 t d4 cap_cmim w=2.9u l=2.9u
xc5 t d5 cap_cmim w=3.05u l=3.05u
xc6 t d6 cap_cmim w=3.2u l=3.2u
xc7 t d7 cap_cmim w=3.35u l=3.35u        $ about 17 ff

* switches, about 0.53 um of width per ff as the first bank
xs1 d1 th1 vss vss sg13_lv_nmos w=5.2u l=0.13u ng=2
xs2 d2 th2 vss vss sg13_lv_nmos w=5.8u l=0.13u ng=2
xs3 d3 th3 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=2
xs4 d4 th4 vss vss sg13_lv_nmos w=6.9u l=0.13u ng=2
xs5 d5 th5 vss vss sg13_lv_nmos w=7.6u l=0.13u ng=2
xs6 d6 th6 vss vss sg13_lv_nmos w=8.2u l=0.13u ng=2
xs7 d7 th7 vss vss sg13_lv_nmos w=9u l=0.13u ng=2

* off-drain holds, 16 kohm
xr1 d1 vmid vss rppd w=0.5u l=30u
xr2 d2 vmid vss rppd w=0.5u l=30u
xr3 d3 vmid vss rppd w=0.5u l=30u
xr4 d4 vmid vss rppd w=0.5u l=30u
xr5 d5 vmid vss rppd w=0.5u l=30u
xr6 d6 vmid vss rppd w=0.5u l=30u
xr7 d7 vmid vss rppd w=0.5u l=30u
.ends trim_bank
