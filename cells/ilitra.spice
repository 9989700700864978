* ilitra: core, bias, trim decoder, output buffers; the tank inductors hang outside, on n1 to n3
.include ilitra_core.spice
.include bias.spice
.include vmid_buffer.spice
.include trim_decoder.spice
.include cml_buffer.spice

.subckt ilitra ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n trim0 trim1 trim2 pd
+ clk0_p clk0_n clk120_p clk120_n clk240_p clk240_n n1 n2 n3 vdd vss
xcore ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 n3 th1 th2 th3 th4 th5 th6 th7
+ vb_dbl vtail_ring vtail_dbl vmid vdd vss ilitra_core

xbias vdd vss vb_dbl vtail_ring vtail_dbl vb_tail vmid pd bias

* thermometer lines for the three trim banks
xdecoder trim0 trim1 trim2 th1 th2 th3 th4 th5 th6 th7 vdd vss trim_decoder

* outputs: n3 lags n1 by 120 degrees
xbuf0 n1 clk0_p clk0_n vb_tail vdd vss cml_buffer
xbuf120 n3 clk120_p clk120_n vb_tail vdd vss cml_buffer
xbuf240 n2 clk240_p clk240_n vb_tail vdd vss cml_buffer

* duty-cycle loads
* A little more load on each clock wire slows the edges that the single-ended drive leaves
* unequal, which lifts the duty cycle at ss by about 0.1 point a fF and at ff by a fifth of that.
xcduty0p clk0_p vss cap_cmim w=1.3u l=1.3u        $ 3 fF, centres ss and ff within 49 to 51%
xcduty0n clk0_n vss cap_cmim w=1.3u l=1.3u
xcduty120p clk120_p vss cap_cmim w=1.3u l=1.3u
xcduty120n clk120_n vss cap_cmim w=1.3u l=1.3u
xcduty240p clk240_p vss cap_cmim w=1.3u l=1.3u
xcduty240n clk240_n vss cap_cmim w=1.3u l=1.3u

* supply decoupling, 20 pf
xdecap1 vdd vss cap_cmim w=58u l=58u     $ 5 pf each, holds the 3f ripple of the ring tail
xdecap2 vdd vss cap_cmim w=58u l=58u
xdecap3 vdd vss cap_cmim w=58u l=58u
xdecap4 vdd vss cap_cmim w=58u l=58u
.ends ilitra
