* seven thermometer units for one ring node
* Each unit adds about 1.85% of frequency at tt. The units grow by about 4% each, because
* each one is set against the node that the units below it have already loaded.
* Every switch is 1.6 um wide for each fF of its capacitor. At half that width the
* on-resistance at 1.08 V, slow, cut the switched fraction at ss 8% below tt.
* The hold resistors give each off drain a time constant near 0.9 ns (1.0 ns at ss), so the
* tank frequency settles with them at start-up. The 21 holds of the three banks draw about
* 0.5 mA from vmid at code 7.
.subckt trim_bank t th1 th2 th3 th4 th5 th6 th7 vmid vss
* unit 1
xc1 t d1 cap_cmim w=3.445u l=3.445u                       $ 18.4 ff
xs1 d1 th1 vss vss sg13_lv_nmos w=29.52u l=0.13u ng=8   $ 1.6 um a ff
xr1 d1 vmid vss rppd w=0.5u l=44.1u                     $ 22.8 kohm

* unit 2
xc2 t d2 cap_cmim w=3.52u l=3.52u                       $ 19.2 ff
xs2 d2 th2 vss vss sg13_lv_nmos w=30.8u l=0.13u ng=8   $ 1.6 um a ff
xr2 d2 vmid vss rppd w=0.5u l=42.4u                     $ 21.9 kohm

* unit 3
xc3 t d3 cap_cmim w=3.59u l=3.595u                      $ 19.9 ff
xs3 d3 th3 vss vss sg13_lv_nmos w=31.92u l=0.13u ng=8   $ 1.6 um a ff
xr3 d3 vmid vss rppd w=0.5u l=40.9u                     $ 21.1 kohm

* unit 4
xc4 t d4 cap_cmim w=3.665u l=3.665u                     $ 20.7 ff
xs4 d4 th4 vss vss sg13_lv_nmos w=33.2u l=0.13u ng=8   $ 1.6 um a ff
xr4 d4 vmid vss rppd w=0.5u l=39.4u                     $ 20.3 kohm

* unit 5
xc5 t d5 cap_cmim w=3.73u l=3.735u                      $ 21.6 ff
xs5 d5 th5 vss vss sg13_lv_nmos w=34.48u l=0.13u ng=8   $ 1.6 um a ff
xr5 d5 vmid vss rppd w=0.5u l=38u                     $ 19.6 kohm

* unit 6
xc6 t d6 cap_cmim w=3.805u l=3.815u                      $ 22.4 ff
xs6 d6 th6 vss vss sg13_lv_nmos w=35.84u l=0.13u ng=8   $ 1.6 um a ff
xr6 d6 vmid vss rppd w=0.5u l=36.6u                     $ 18.9 kohm

* unit 7
xc7 t d7 cap_cmim w=3.875u l=3.885u                       $ 23.2 ff
xs7 d7 th7 vss vss sg13_lv_nmos w=37.12u l=0.13u ng=8   $ 1.6 um a ff
xr7 d7 vmid vss rppd w=0.5u l=35.5u                     $ 18.4 kohm
.ends trim_bank
