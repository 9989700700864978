* drawn core: ring, injection doublers and trim banks
.include ring.spice
.include doubler.spice
.include trim_bank.spice

.subckt ilitra_core ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 n3 th1 th2 th3 th4 th5 th6 th7
+ vb_dbl vtail_ring vtail_dbl vmid vdd vss
* ring, gates biased at vdd
xring n1 n2 n3 vdd vtail_ring vss ring

* injection
* Doubling reverses the phase order: n2 lags n1 by 240 degrees, so ref120 drives n2 and ref240 drives n3.
xdbl_a ref0_p ref0_n n1 vb_dbl vtail_dbl vdd vss doubler
xdbl_b ref120_p ref120_n n2 vb_dbl vtail_dbl vdd vss doubler
xdbl_c ref240_p ref240_n n3 vb_dbl vtail_dbl vdd vss doubler

* trim
xtrim1 n1 th1 th2 th3 th4 th5 th6 th7 vmid vss trim_bank
xtrim2 n2 th1 th2 th3 th4 th5 th6 th7 vmid vss trim_bank
xtrim3 n3 th1 th2 th3 th4 th5 th6 th7 vmid vss trim_bank

* ring node wiring
xwire1 n1 vss cparasitic c=30f
xwire2 n2 vss cparasitic c=30f
xwire3 n3 vss cparasitic c=30f
.ends ilitra_core
