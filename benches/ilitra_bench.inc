* ilitra in its application: supply, three-phase reference, trim drivers, serializer loads
.include ../cells/ilitra.spice

.include reference.inc

.param b0=0 b1=0 b2=0 hold=1 ramp=1n
.param pd=0 pd_release=1 pd_release_edge=50p pd_pulse=1.5 pd_pulse_fall=1.6 pd_assert=2 pd_wake=3 pd_edge=50p

* supply, flat at vdd for hold = 1, ramped from zero for hold = 0
vsup sup 0 pwl(0 {vdd*hold} {ramp} {vdd})
rsup sup vdd 0.5

* trim bits from a static driver
vtrim0 t0 0 {b0*vdd}
vtrim1 t1 0 {b1*vdd}
vtrim2 t2 0 {b2*vdd}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k

* power-down from a driver on the supply, static at pd unless a bench toggles it
* With pd = 1, pd follows the supply ramp and falls at pd_release over pd_release_edge. It is
* pulsed from pd_pulse to pd_pulse_fall, rises again at pd_assert and falls at pd_wake, every
* later edge over pd_edge.
vpd pdsrc 0 pwl(0 0 {ramp} {pd*vdd} {pd_release} {pd*vdd} {pd_release+pd_release_edge} 0
+ {pd_pulse} 0 {pd_pulse+pd_edge} {pd*vdd} {pd_pulse_fall} {pd*vdd} {pd_pulse_fall+pd_edge} 0
+ {pd_assert} 0 {pd_assert+pd_edge} {pd*vdd} {pd_wake} {pd*vdd} {pd_wake+pd_edge} 0)
rpd pdsrc pd 1k

xdut ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n trim0 trim1 trim2 pd
+ clk0_p clk0_n clk120_p clk120_n clk240_p clk240_n n1 n2 n3 vdd 0 ilitra

* tank inductors on the tank pins
xl1 vdd n1 inductor_q10
xl2 vdd n2 inductor_q10
xl3 vdd n3 inductor_q10

* serializer inputs
xser0p 0 clk0_p 0 0 sg13_lv_nmos w=4u l=0.13u
xser0n 0 clk0_n 0 0 sg13_lv_nmos w=4u l=0.13u
xser120p 0 clk120_p 0 0 sg13_lv_nmos w=4u l=0.13u
xser120n 0 clk120_n 0 0 sg13_lv_nmos w=4u l=0.13u
xser240p 0 clk240_p 0 0 sg13_lv_nmos w=4u l=0.13u
xser240n 0 clk240_n 0 0 sg13_lv_nmos w=4u l=0.13u
