Design failures
===============

Each failure met while building the first circuit, with its cause and the fix. Figures are
from the schematic at the typical corner unless a corner is named.

Ring
----

Wrong oscillation mode
   With a tail and a MIM bypass on each stage the ring settled in the 240-degree mode, below
   tank resonance. The bypassed source degenerates each stage with a leading phase, which
   favours the inductive side of the tank. The three sources now share one node, where the
   fundamental currents of a balanced ring cancel, and the ring starts in the 120-degree mode
   from any seed tried.

No start-up with a 0.9 nH tank
   The 120-degree mode sees only half of the tank's parallel resistance, and with 0.9 nH at
   Q = 10 the loop gain per stage was about 1.1 with a 16 um device. The ring did not start in
   25 ns once the fixed tank capacitance put it near 10 GHz. The inductor is now 1.5 nH, the
   devices 24 um and the shared tail 5 mA.

Tail in triode
   A ring gate bias of 0.95 to 1.0 V left the shared source at 0.15 to 0.22 V, and the ring drew
   4 mA of its 6 mA. The gates are now biased at vdd through rppd, as in a cross-coupled LC
   oscillator, which leaves 0.26 V across the tail at ss and 0.57 V at ff.

Start-up at the highest trim codes
   With a 4 mA tail, codes 5 to 7 did not start within 15 ns at ff. The tail was raised to
   5 mA.

ff above the trim range
   At ff the chosen code was 7 with a free-running frequency of 10.39 GHz, 5% above f_trim.
   The fixed tank capacitance was raised from 55 to 75 fF, so ff lands inside the bank and ss
   near code 0.

Start-up (row startup), attempts
   1. Bias as first built: the reference took 60 ns to start, and no clock swung within the
      20 ns run at tt.
   2. Faster bias start-up, vmid and buffer reference gate: 8.9 ns at tt, 11.0 ns at ss.
   3. Trim hold resistors of 16 kohm: at ss the clocks swung only 0.25 to 0.3 V and were not in
      lock at the end of the run.
   4. Doubler gate bias of 5 kohm and a 400 uA buffer bias stack: 6.1 ns at tt, 5.8 ns at ff and
      16.3 ns at ss (15.9 ns after the buffer was degenerated).

   At ss the ring starts about 6 ns after the supply ramp, overshoots to 1.2 V peak-to-peak and
   runs near 9.85 GHz, slipping against the reference until its amplitude settles near 17 ns.

Start-up measured as lock
   The per-cycle test of the attempts above counted a cycle as locked when its period lay
   within 1% of 1/(2 fin), so the slipping cycles at ss counted. Start-up is now timed to a
   45 degree window on the clk0 phase against the doubled reference, held to the end of a
   41 ns run. With that measure the first circuit gave 15.0 ns at ss.

   5. The doubler gate bias settled last. vb_dbl, fed by 100 uA, had to charge six 0.39 pF
      coupling capacitors through 5 kohm, and at ss it was still 0.3 V short of its final
      0.70 V 10 ns after the ramp, so the class-C pair injected almost nothing while the ring
      started and ran free. The vb_dbl stack now runs at 400 uA and the doubler gate
      resistors are 2 kohm, and vb_dbl is within 25 mV of its final value 8 ns after the
      ramp. Start-up (lock bench's binary bank) became 5.5 ns at tt, 5.9 ns at ss and 8.0 ns
      at ff.

   6. The 2 degree settling from power-up (t_settle_ns, no row) was then 30 ns at tt and
      28 ns at ss, and at ff the phase still drifted at 41 ns. The bias reference overshot by
      30% after its start-up kick at ss and settled back with a time constant near 9 ns, and
      at ff it rose its last 30% as slowly, and at ff with 1.08 V it reached 50 uA only after
      12 ns. Four times the current in the cascode gate branches and an ideal resistor in
      place of the rppd left the slow mode as it was. It came from the PMOS mirror gates on
      pd (388 um of 0.5 um gates), which the core's 50 uA diode drives inside the positive
      loop. Every PMOS of the bias now has a 0.25 um gate, which halves that load. Moving the
      two 400 uA gate stacks to a master of their own was tried as well and was slower,
      because the master had no start-up kick and vb_dbl then settled late. Start-up became
      2.9 ns at tt, 6.7 ns at ss and 2.0 ns at ff, and t_settle_ns 15.7, 12.9 and 19.8 ns.

Lock range at ss
   With 0.8 mA doubler tails the locked band at ss was 9.625 to 10.075 GHz (4.6%) around a
   free-running frequency of 9.66 GHz at code 0, and 10.3 GHz did not lock. The doubler tails
   were raised to 1.2 mA (pair 2 x 48 um), which widened the band at tt from 7.9% to 11.2% and
   at ss to 6.9% (9.475 to 10.15 GHz). The ss band still sat low, because code 0 is the
   highest frequency the bank gives and it lay 2% under f_trim, so the fixed tank capacitance
   was lowered from 75 to 66 fF.

Lock band at ss
   The ss band ended at 10.375 GHz, 75 MHz above the row. The doubler's 2f current at ss
   rose only from 0.51 to 0.57 mA with a 1.3 mA tail, and fell again with a wider pair,
   because the wider pair's gate capacitance took drive from the 0.39 pF coupling capacitor.
   The tail is now 80 um (2 mA at tt) and the coupling capacitors 0.6 pF, for 0.63 mA at ss
   (doubler_block with its own 100 uA reference), and the ss band after trim widened from
   9.40 to 10.375 GHz to 9.25 to 10.49 GHz (lockrange, binary bank, code 1). Power at tt
   rose from 17.9 to 20.0 mW.

Trim bank
---------

Span and step (rows trim_span and trim_step), attempts at tt
   1. Units of 12.6 fF with 1 : 2 : 4 MIM: span 10.77%, largest step 2.35% (the carry into
      bit 2).
   2. Bit 0 raised by 26%, bit 1 by 12%, bit 2 by 6%: span 11.74%, step 1.97%.
   3. Bit 1 and bit 2 raised again: span 12.26%, step 2.21% (the step from code 1 to 2).
   4. Switches twice as wide, MIM raised to keep the weights: span 13.33%, step 2.31%.

   The odd steps, all made by bit 0, fall from first to last by a factor of 1.48 in every
   attempt, while the capacitance grows by only 1.27. The cause is the inductor's series loss:
   its Q falls as capacitance is added, and the 120-degree mode sits further above tank
   resonance at lower Q, which takes back part of each step. Scaling the measured steps of
   attempts 2 and 4 so that the first step is 1.96% gives a span of 11.9% at best, so no choice
   of weights meets both rows with this tank.

   5. A parallel loss of 2.5 kohm at each ring node, whose Q rises with capacitance, to hold the
      loaded Q across the codes: the decline of the bit-0 steps fell only from 1.33 to 1.28 at
      code 4, and codes 6 and 7 no longer reached 300 mV in 10 ns. It was taken out.

   6. The bank between attempts 2 and 3 (bit 1 4.4 um, bit 2 6.1 um square), after the hold
      resistors were cut from 62 to 16 kohm for start-up: span 14.39% at tt, 12.97% at ss and
      14.91% at ff, largest step 2.70%, 2.46% and 2.69%. The lower hold resistance moved the
      weights, and bit 0 now makes the largest step.

   The span row was met and the step row missed at every corner, so the binary bank was
   replaced by the decoded bank below.

Decoded bank, attempts against the design target
   The target is every step within 1.75 to 1.95% and a span within 12.3 to 13.6% at tt, ss and
   ff. Figures are from the trim bench's code sweep on the schematic.

   1. Units of 11 to 16 fF growing by 6.4% each, switches 0.8 um a fF, 66 fF fixed: span
      10.03% (tt), 9.32% (ss) and 10.07% (ff), steps rising from 1.26 to 1.61% at tt. The
      switched fraction was 22.2% at tt, 20.5% at ss and 22.3% at ff. At ss, holding vmid at
      0.6 V moved it by only 0.1 point, while gates at 1.2 V raised it by 1.0 point: the
      switches' on-resistance at 1.08 V, slow, caused most of the ss deficit. With switches
      twice as wide the ss fraction came to 0.96 of tt instead of 0.92.
   2. Switches 1.6 um a fF and units of 21 to 24 fF: span 12.29% (tt) and 11.97% (ss), with
      steps falling from 1.90 to 1.66%. The switched fraction now spread only from 27.1% (ss)
      to 28.4% (ff), but the bank's off-state MOS capacitance had pulled code 0 down to
      9.39 GHz at tt.
   3. Fixed capacitors cut from 66 to 18 fF and units of 16.5 to 21.4 fF: largest step 2.02%
      at tt. The step profile differs between corners. The ring's swing falls with the code at
      ss (0.95 to 0.63 V) and hardly at ff, and the ff steps rose by 7% from the first to the
      last unit while those at ss fell by 2%.
   4. Units of 15.7 to 20.1 fF and 25 fF fixed: every row met, but the first ff steps were
      1.74%. Each unit was then set so that its ss and ff steps lie evenly about 1.85%.
   5. The sizes of attempt 4 rescaled met the target, but the hold resistors of 28 to 35 kohm
      gave the off drains a time constant of 1.23 ns at tt and 1.41 ns at ss, because an off
      switch adds about 0.6 fF/um of drain capacitance. The holds were cut to 21 to 26 kohm and
      the divider to 82 ohm a side, which raised every step by 3.5% (largest 1.96% at tt). The
      units were scaled down by 2% and the fixed capacitors raised to 27 fF.

   The bank as built gives steps of 1.81 to 1.90% and spans of 12.84 to 13.22% at the three
   corners, with switched fractions of 29.3 (ss), 30.3 (tt) and 29.6% (ff).

Trim residual at ff
   At a fixed code the free-running frequency spreads 14.2% from ss to ff (code 0: 10.08 against
   11.51 GHz), more than the bank's 12.8 to 13.2% span. With ss at code 1 (+0.49% from f_trim)
   ff ends at code 7, 2.65% above f_trim, and its lock band moved from 9.29 to 10.83 GHz with the
   binary bank to 9.59 to 10.98 GHz. Both lock rows hold, but the low edge at ff and the high
   edge at ss (10.45 GHz) clear their rows by 1.2% and 1.5%, short of the 2% that design review
   finding 14 asks. The capacitor corners cause about half of the spread (7.7% with typical
   capacitors at both corners).

Start-up at ss with the decoded bank
   With the decoded bank the ss start-up run (21 ns after a 1 ns ramp, code 1) did not meet the
   lock criterion by its end, where the binary bank gave 15.9 ns. vmid settles within 1.5 ns and
   the thermometer lines within 1 ns of the ramp, and the off drains stay centred on vmid while
   the ring swings. The ring starts near 7.5 ns, runs 2% fast while vb_dbl is still rising
   (0.33 V at 10 ns, 0.56 V at 20 ns), and slips one cycle at 17 to 18 ns, about 2 ns later than
   with the binary bank. With the hold resistors cut to 0.75 times their value the ring pulled
   in without a slip, and at half their value its period stayed within 1% of 100 ps from
   about 12 ns. To hold vmid as well, these would need a divider of 60 or 41 ohm a side, which
   takes power at tt to about 30 or 35 mW, so the holds keep their 0.9 ns time constant. The row
   is met in 5.9 ns at tt and 4.5 ns at ff. The slow doubler bias of design review findings 9
   and 10 remains the main cause at ss.

vmid collapse
   The first mid-rail divider had 75 kohm of source resistance, and the hold resistors of the
   switches that are on pulled vmid towards ground. It was cut to 5 kohm a side with 16 kohm
   holds, which still let vmid fall from 0.60 V at code 0 to near 0.16 V at code 6 of the
   binary bank. The divider is now 82 ohm a side (7.3 mA) with holds of 21 to 26 kohm, and vmid
   moves by at most 24 mV over the eight codes (ff).

Trim decoder
------------

Slow thermometer lines
   With output gates of an 8 um pmos and a 4 um nmos equivalent, th7 took 0.58 ns at ss to reach
   90% after its trim pin, driven through 1 kohm, against about 0.3 pF of switch gates and
   wiring. Every gate was doubled, which gives 0.49 ns.

Doubler
-------

Too linear at 2 x 8 um
   The pair ran close to linear and gave a 2f current of only 0.3 to 0.45 of its tail current.
   At 2 x 32 um the lower current density gives class-C conduction and a ratio near 0.6.

Pair in triode under the cascode
   A diode on top of a tail replica put the doubler gate bias at 1.30 V at tt and 1.43 V at ss,
   and a 16 um cascode needed 0.8 V of Vgs. The gate bias is now one diode above vss and the
   cascode 32 um.

Three-fold tail short of equal current
   The single-phase variant gives doubler A a three-fold tail (240 um in 60 fingers) so that it
   alone carries the 2f current of all three doublers. Doubler block runs at tt with the wired
   copy of the doubler (single_phase bench, run build/sp1) gave 1.03 mA at 0.25 V a side and
   1.90 mA at 0.6 V, against 3 x 0.83 = 2.49 mA for three doublers at 0.25 V. The DC current
   rose only from 1.59 to 3.2 to 4.4 mA, because the pair's source fell to 0.09 to 0.14 V and
   the tail ran in triode. Further doubler block runs by hand, on the schematic doubler without
   wire loads, tried other variants:

   1. The bench's tail reference at 300 uA into its 4 um diode: 1.76 mA at 0.5 V, against
      1.81 mA with the 100 uA reference. The higher vtail only deepens the triode, and a 12 um
      diode at 300 uA gives the bench's own vtail.
   2. The pair three-fold as well, under the same cascode: at most 1.35 mA (0.5 V), and less
      at 0.6 V, because the cascode then sets the drain.
   3. The cascode two-fold: 2.66 mA at 0.5 V, but the cascode adds 20 fF at n1 (43 against
      22 fF of output capacitance).
   4. The whole doubler three-fold: 2.93 mA at 0.35 V, with 66 fF at n1.

   Only a wider cascode reaches the current, and it loads n1 more than B and C load n2 and n3.
   The comparison therefore runs at the largest current that the three-fold tail gives, with
   the three-phase drive lowered until the three doublers give the same total.

Injection following the reference drive
   The 80 um / 0.5 um tail mirrored 2 mA at 25 uA/um, where its vdsat is 0.22 V at ss, while
   the pair held its source near 0.13 to 0.2 V. The tail ran in triode, so the DC current, and
   the 2f current with it, followed the drive. Doubler block runs at ss (signoff's deck run by
   hand, build/scratch) gave 0.405, 0.590 and 0.697 mA of 2f current at 175, 250 and 375 mV a
   side, on 0.92 to 1.03 mA of DC current, and the extracted core's ss band was 9.625 to
   10.225 GHz at 125 mV. The tail is now 300 um / 0.25 um at 30 times xnt2 (about 6 uA/um at
   ss, vdsat 0.126 V), the pair 2 x 108 um so that its source stays above that at 175 mV, and
   the cascode 48 um for drain-source room at the current peak. The same runs give 0.544,
   0.757 and 0.846 mA at ss on 1.36 to 1.49 mA.

Tail short of its mirror ratio
   A 16 um reference diode in one finger against a tail in 4 um fingers gave 0.78 mA at tt
   where 1.3 mA was expected, because the narrow fingers have the higher threshold. xnt2 is now
   one finger of the tail's 10 um. Drain-induced barrier lowering at 0.25 um still leaves the
   tail, at 0.15 to 0.2 V, about 20% below the diode's current at 0.4 V, and the ratio of 30
   allows for it.

Fixed tank MIM after the wider cascode
   The 48 um cascode adds 11 fF at each ring node in the doubler block (cout_ff 33.5 against
   22.3 fF at tt). Cutting the fixed MIM by the same 11 fF (1.72 um) left the extracted core
   0.6% fast at code 0 (trim run build/trim1_tt, 10.499 GHz), and 2.62 um left it 0.8% slow
   (build/trim2_tt), so the MIM is 2.165 um (7.4 fF), which puts code 0 at 10.438 GHz at tt
   (build/trim3_tt). The kit's PCell draws the top plate of so small a MIM 1.26 um wide, under
   the 1.64 um TopMetal1 minimum (DRC TM1.a), and the node strap now covers the whole plate.

Bypass out of reach of the source strap
   The taller tail and pair rows moved the pair source strap above the 32 um square bypass, and
   LVS found the three bypasses' top plates open. The bypass is now 27 um wide and 38 um tall,
   the same area, and reaches the strap.

Power over its budget with the saturated tail
   With the vmid buffer in place of the 82 ohm divider and the doublers at 30 times a 100 uA
   reference, the lock bench at tt drew 23.08 mW (build/m_lock_tt), over the 23 mW of row
   power_budget: 19.24 mA in all, of which the core (ring tail and doublers) took 11.26 mA.
   The doubler tails' reference mirror (xpt2, xpct2 in the bias) now carries 90 uA, so each
   tail carries 0.9 of its former current, and the same bench draws 22.40 mW (build/m2_lock_tt,
   core 10.71 mA). The doubler block then gives 0.99, 0.71 and 1.22 mA of 2f current at tt,
   ss and ff (build/m2_dbl_tt, _ss, _ff), against the injection row's 0.47 mA.

Model past its reach at ff
   With the tail in saturation the doublers carry the bias's full ff reference, 3.43 mA each,
   and give 1.28 mA of 2f current at 250 mV (injection ratio 0.447, against 0.257 at 175 mV).
   lockrange at ff at the nominal drive then stopped (run build/lr_ff_0.25): the model's hard
   band, printed for information only, reached past half the frequency and the model raised,
   so lock_low, lock_high and model_agreement gave no value at ff although the extracted core
   locked from 8.8375 to 11.1625 GHz. With the hard band left out by hand (build/scratch) the
   model, which then still held I_osc fixed, gave 8.838 to 11.884 GHz, 29.4% against 23.25%.
   Two more faults showed up in the same runs. The edge search stopped at 8.8 GHz, its lower
   bound, so the transistors' low edge at tt and ff was the bound and not the band's edge
   (8.8375 GHz at both). The search now runs from 7.8 to 12 GHz, and a band that reaches a
   bound gives no figure. The thesis band is printed only where it closes. With the drive law
   of the model (see Model) and the doubler reference at 90 uA, the model is 1.6, 6.5 and 7.7%
   narrow at tt, ss and ff at the nominal drive, and 2.8% wide, 2.1% wide and 6.1% narrow at
   175 mV (`signoff sim` runs build/m2_lr_tt, _ss, _ff, extracted core).

Output buffer
-------------

Too little gain
   An 8 um pair with a 30 fF coupling capacitor and 150 ohm loads gave at most 340 mV. The pair
   is now 12 um, the coupling capacitor 64 fF and the loads 185 ohm, for 470 mV or more at every
   corner with a 0.3 V input.

Offset turned into phase error
   In the 20-sample mismatch run at 1.08 V, ss, -20 C, the ring nodes stayed within 0.6 degree
   of 120, while the rising clock edges showed adjacent-phase errors up to 4.27 degrees at
   10.25 GHz (7 of 40 samples over 3 degrees), with falling edges moved the other way. The
   buffer's input offset was amplified by its full DC gain, near four, against a gain near one
   at 10 GHz. Each side now has its own 1.5 mA tail, with the sources joined through 430 ohm of
   rppd and 0.49 pF of MIM. The worst of 20 samples at 10.25 GHz fell to 2.07 degrees.

Bias replica above the supply
   The buffer's gate bias replica wanted 1.55 to 1.68 V. With an 8 um replica diode the feed
   runs into triode at ss and vb_buf follows vdd less about 0.1 V, which the buffer accepts.

Offset after the margin work
   Every device added for the vmid buffer and power-down takes its own mismatch draw, so each
   sample of the yield run varied the buffer pairs differently. The worst adjacent-phase error
   rose from 1.48 to 2.69 degrees (sample 20 at 10.25 GHz), and the duty cycle reached 52.3% at
   ss. The buffer now has a duty-cycle servo, described in the entries below.

Average of the clock is not its duty cycle
   The first servo nulled the average of the differential output. One gate follows the ring
   node while the other is held, so the two half-periods differ: at ss the differential clock
   swings +0.34 and -0.22 V and averages 42 mV at 51.5% duty. Copies of the lock deck at the
   chosen trim codes (3, 1 and 6, extracted core), with the reference gate moved by -20 and
   +20 mV, put the average at 50% duty at 29.0, 28.4 and 26.7 mV at tt, ss and ff, so
   nulling the average would have set every clock near 46%. The sense pair is now unequal
   (1.45 : 1 in weak inversion) and balances about 28 mV high, which gives 50.0, 49.9 and
   50.5% at 10 GHz at tt, ss and ff. The balance point follows n kT/q, so the ff clocks run
   highest, 50.9% at 10.3 GHz.

Offset only halved by the servo
   The sense pair's loads must sit within about 0.1 V of vdd, where the buffer pair's gates are
   biased, so a resistively loaded sense stage gives a DC loop gain of only 1.9 to 4.1 dB
   (buffer_loop) and less with the ring running. A gate shift also moves the output average
   by a different amount at each gate for the same edge shift (0.33 mV a mV at the driven gate
   and 0.48 at the held one, for 0.098 and 0.096 degrees), so an average servo leaves about a
   fifth of a pair's offset on the rising edges at any loop gain. Block runs of the buffer
   alone, driven by the ss ring-node waveform with 30 mismatch samples, gave a spread of the
   rising-edge delay of 0.32 degrees, against 0.48 degrees for the buffer without the servo
   (18 samples). Against the 1.5 degree design target for the worst sample of yield_phase,
   the runs below were made (`signoff sim signoff/ilitra.toml lock --corner ss --samples 20`,
   extracted core). Every device added or removed changes each sample's draw, so the three
   netlists were measured on different draws.

   - Sense pair ratio 1.4, with the buffer gate stack still in the bias: worst 1.84 degrees
     (sample 7 at 9.75 GHz), duty cycle 49.08 to 50.64% in the 40 runs (build/yield_v1).
     Without the buffers' mismatch the same sample gives 0.78 degrees, so about half of the
     worst case is the ring and the doublers.
   - Sense pair ratio 1.5: worst 1.70 degrees (sample 7 at 9.75 GHz), duty cycle 49.25 to
     50.88% (build/yield_v2).
   - Sense pair ratio 1.5 without the buffer gate stack and with the pd arming device: worst
     1.30 degrees (sample 17 at 10.25 GHz), duty cycle 49.18 to 50.90% (build/yield_v3), with
     51.01% at ff and 10.3 GHz. The ratio went to 1.45 to centre the duty cycle.
   - Sense pair ratio 1.45, the design: worst 1.29 degrees (sample 17 at 10.25 GHz), duty
     cycle 49.10 to 50.81% (build/yield_v5). The target holds in this draw, not by a margin
     that every draw keeps, and the duty cycle keeps about 0.1 point at either end of its
     window.
   - PMOS current sources carrying three quarters of the sense current, which raised the DC
     loop gain to 9 to 11 dB (phase margin 58 to 64 degrees): the block spread fell to 0.22
     degrees, but the balance point of the unequal pair follows n kT/q, which the lower gain of
     the design partly absorbs, and the duty cycle spread from 49.4% at ss to 51.8% at ff. The
     loads' common mode, set by resistors alone, also settled over about 10 ns. Not taken.

   A larger sense pair and larger load resistors (twice the area) left the block spread at
   0.31 degrees, and a second gain stage settled over more than 10 ns with ringing, which the
   lock window cannot wait for. A pair with less offset would load the ring nodes, whose
   capacitance the trim cannot take up.

Bias
----

Start-up lock-up
   A single start-up device between the two gate nodes only shared charge, and the reference
   stuck with both nodes at 0.06 V after a slow ramp. Two kick devices, a longer pull-up and a
   quarter-size sense device now start it from both ramps at every corner.

Slow start-up
   After a 1 ns supply ramp the reference took 60 ns to reach 50 uA, so no clock swung within
   the 20 ns start-up run. The PMOS cascode gate waited for the NMOS side to rise, and 1 pF of
   decoupling sat on each tail gate. A third kick device now pulls the cascode gate down, the
   kick devices are 4 um / 0.13 um, and the tail gates carry no decoupling beyond their tails'
   own gate capacitance. The reference reaches 50 uA in 2.0 to 3.5 ns at every corner (bench
   bias, t_reference_ns).

Slow settling after start-up
   With vmid decoupled by 1 pF and the buffer's reference gate by 1 pF through 20 kohm, the
   tank frequency and the buffer balance drifted for 10 to 20 ns after the supply ramp, and the
   clocks met the lock criterion only after 12.2 ns at tt. Both time constants are now near
   1 to 2.5 ns, and start-up takes 8.9 ns at tt. At ss it still took 11.0 ns, with the period
   drifting from 97 to 100 ps over the first 6 ns of oscillation: the off switches' drains
   charged towards vmid through 62 kohm with a time constant near 5 ns. The hold resistors are
   now 16 kohm and the vmid divider 5 kohm a side.

   Start-up at ss then still missed, for two more slow nodes. The doubler gates settled through
   21 kohm and 0.39 pF (8 ns), so the injection was weak while the ring built up, and vb_buf,
   fed by 70 uA at ss, had to charge 1.8 pF of buffer reference-gate capacitance (25 ns), so the
   clocks swung only 0.25 to 0.3 V for most of the run while the ring itself swung 0.9 V. The
   doubler gate resistors are now 5 kohm, the buffer stack runs at 400 uA and each buffer's
   reference gate carries 0.22 pF.

PMOS mirrors in triode
   With a 4/1 um PMOS diode for the cascode gate, the mirrors had 0.05 to 0.07 V across them. It
   is now 1/1 um.

vmid follower out of headroom
   The vmid buffer was first a flipped voltage follower with the shunt gate taken straight from
   the follower drain (ideal 60 uA sink, shunt 20 um, scratch DC runs with a 0 to 1 mS load).
   The follower drain must sit below vmid, so the shunt needs a source-gate voltage above
   vdd - vmid at code 0 and still carries 0.7 mA below vdd at code 7. At tt the follower fell
   into triode at light load and vmid moved 85 mV over the load range, and at ff 250 mV, while
   ss met it with 17 mV. A resistive attenuator between the drain and the shunt gate moved
   the failure from one corner to the other. The buffer now folds the follower current
   through an NMOS cascode, so the shunt gate can sit anywhere up to vdd, and vmid spreads
   7.3, 7.4 and 8.5 mV over the codes at tt, ss and ff (trim bench).

vmid loop margin at code 0
   With a capacitor from the shunt gate to vdd, the phase margin at code 0 stayed near 45
   degrees however large the capacitor (48 degrees at tt, 45 at ff with 400 fF), because the
   holds' capacitance on vmid sets a second pole near 300 MHz when no switch is on. Miller
   compensation from the shunt gate to vmid with a 5 kohm series resistor puts a zero near
   400 MHz and gives 54 to 71 degrees over both loads and the three corners (vmid_loop bench).

Slow vmid after the supply ramp
   With 200 fF of Miller capacitance and a 50 kohm fold bias branch, vmid took 6 to 11 ns to
   come within 10 mV of its final value at tt and ss, and 7 to 16 ns after power-down. The
   Miller capacitor slews at the fold current, and the bias branch settled with 100 fF of sink
   gate. The Miller capacitor is now 85 fF with a larger zero resistor, the bias branch runs at
   20 uA into a 0.5 um sink, and vmid settles within 10 mV in 1 to 4.3 ns (scratch transient
   with the three banks at codes 0 and 7).

Slow restart after power-down
   With the kick disarmed in power-down by clamping su to vss, the bias waited after pd fell
   for the 5 uA pull-up to lift su, and the reference started about 10 ns after pd at tt, so
   the clocks came back only 14 ns after pd fell (powerdown bench, build/pdn_tt, first run).
   su now stays high in power-down and only series switches in the kick paths are open, so the
   kick fires as soon as pd falls.

   With those switches driven from pd itself, a 10 ns pd edge after a supply ramp left the
   bias off at every corner (build/pdn2_tt, _ss, _ff): the kick lifted nd while the clamps
   still held the PMOS mirrors off, the sense device took nd for a running reference and
   disarmed the kick. Two inverters now square pd inside the bias, so the clamps release and
   the kick switches close within a fraction of a nanosecond. A bias-only run starts after pd
   edges of 50 ps, 10 ns and 30 ns at tt, ss and ff.

   The kick switches and the pd inverters cost start-up time after a supply ramp. The bias
   reference reaches 50 uA in 2.47, 3.96 and 1.73 ns at tt, ss and ff against 2.27, 3.80
   and 1.64 ns before (bias bench), and t_start_ns went from 2.97, 5.81 and 1.99 ns to 3.08,
   6.21 and 2.90 ns (startup bench, schematic periphery on the extracted core). With the
   inverters unskewed, a lagging pdb turned the clamps on during the ramp and ff took 3.10 ns.

Short pd pulse
   The powerdown bench asserts pd for 1 ns while locked. On the bias as it stood, the beta
   multiplier fell to its zero-current state within the pulse while su was still near 0 V,
   because su rose only on the 5 uA pull-up, about 65 mV a ns. The kick fired some 9 ns after
   pd fell, clk0 gave no edge for 9.1 ns, and 30 ns after the pulse the phase still moved by
   about 1 degree a ns, so t_pulse_wake_ns could not be measured (powerdown bench run 30 ns
   past the pulse, tt, build/pulse_old_tt). Every powerdown figure in this entry is from the
   schematic periphery on the extracted core.

   A PMOS from vdd to su gated by pdb (xpsupd) now lifts su while pd is high, so every pulse
   that stops the reference also arms the kick. At 4 um it took su to vdd within the pulse,
   and the kick, landing on a reference that had not fully stopped, raised the supply current
   at ss to 31 mA against 14.8 mA running. t_pulse_wake_ns was 8.29 ns at tt and 10.2 ns at
   ss (build/pulse30_tt, _ss). At 1 um su reaches 0.83 V by the end of the pulse at ss
   (scratch transient of the bias alone), the supply current peaks at 23.5 mA, and
   t_pulse_wake_ns is 7.89, 8.60 and 6.39 ns at tt, ss and ff (build/pulse_tt, _ss, _ff). The
   clocks no longer stop after the pulse.

   su now stands near vdd whenever pd falls. During the bench's 20 ns power-down the pull-up
   alone had lifted it to 0.98, 0.75 and 1.12 V at tt, ss and ff, and a 60 ns power-down took
   it to vdd at tt (scratch transients of the bias alone). The fuller kick overshoots the
   reference further, and t_wake_ns went from 3.39 ns at tt (build/pd_base_tt) and 6.30 and
   2.20 ns at ss and ff (CI run) to 6.69, 9.20 and 1.80 ns. The lock after either kick settles
   slowly. The phase moves by more than the lock measure allows over its last 20 reference
   periods until 23 ns after the pulse at ss, so the bench runs 24 ns past the pulse, and the
   powerdown run at tt takes 400 CPU s against 266 s before.

   Pulses of 0.5 and 0.7 ns at ss stop the reference only in part and leave su at 0.29 and
   0.50 V. On the bias alone (scratch transients) the reference then dipped to 65% and 40% of
   its value and took 10 and 21 ns to come back within 30%. The powerdown bench does not
   cover such pulses.

   The buffer gate stack then left the bias, because the output buffers' servo biases their
   own gates, which takes 128 um of PMOS gate off pgate. t_pulse_wake_ns became 6.09, 6.80 and
   5.39 ns and t_wake_ns 6.09, 7.20 and 5.69 ns at tt, ss and ff (build/m_pd_tt, _ss, _ff).

Layout
------

Figures in this section are from the extracted core (signoff extract, then the finger merge of
ilitra/fingers.py unless Magic's netlist is named) at the typical corner.

Wire loads refused by LVS
   The ring's schematic carried cparasitic loads of 5 fF at each gate, and ilitra_core 30 fF at
   each node. LVS refuses them as ideal elements. They are gone from the core's schematic, and
   the extraction carries the wiring instead.

Ring unlocked after extraction
   The drawn wiring puts 71 to 77 fF on each ring node, against the 30 fF that the schematic
   estimated: the three node buses run 225 um between vss shields across the core. With the
   66 fF fixed capacitors, the lock bench (Magic's netlist) ran free at 9.22 GHz at code 0,
   below f_trim, and missed lock at 10 GHz (locked 0, f_out 10.008 GHz). The fixed capacitors
   are now 16 fF, and the same bench locks at code 3 (free-running 9.85 GHz).

Unequal ring nodes from the drain bars
   The three drain bars of the interdigitated row ran side by side, so n2 had a neighbour on
   each side: n1-n2 5.5 fF, n2-n3 7.3 fF, n1-n3 1.2 fF. Repeating n1 as a fourth bar gave every
   pair one edge, but the repeated net then carried 3 fF more than the others, and the core
   bench measured a phase error of 0.62 degrees. The row is now split into three sections by
   dummies, and the bars move one place at each, so that each drain is the middle bar over one
   third of the row. The nodes carry 71.7, 71.3 and 71.4 fF, and the same bench measured 0.24
   degrees. The gate lines had the same fault (g1, repeated, carried 2 fF more) and now move in
   the same way: 17.4, 17.4 and 17.1 fF, and 0.16 degrees.

Extracted core six times slower
   Magic writes every finger as a one-finger device: 246 MOS devices against 41 in the
   schematic. The lock run at tt took 259 to 301 CPU s against 49 s on the schematic.
   ilitra/fingers.py merges the fingers of each device into one device with ng set, as the
   schematic has them, and the run takes 111 s. The kit's model gives each device an outer
   fringe capacitance of cfrw/ng, so one-finger devices carry ng times as much as the merged
   device: 4.4 fF more at each ring drain, which ran the free-running ring 2.6% slower. The
   merged netlist is the one signed off (extracted in both configurations).

Trim span after extraction
   With the decoded bank drawn at its schematic sizes, the extracted trim bench at tt gave a span
   of 11.43% (row: 12) and steps of 1.65%, with code 0 at 9.92 GHz against 10.67 GHz on the
   schematic. Each ring node carries 72 fF of wiring and each gate 17 fF, against the 35 fF
   that the schematic estimated, and each unit's bottom plate and switch drain carry 6.7 fF, so
   the switched fraction fell from 30.3% to 25.7%. Widening the spacing of the node buses from
   2 to 4 um took 5 fF off each node. The units and their switches are now 16% larger, the
   hold resistors 16% shorter to keep their time constant, and the tank inductors 1.3 nH in
   place of 1.5 nH. The extracted trim bench then gave spans of 12.8, 12.5 and 12.4% and
   largest steps of 1.85, 1.81 and 1.82% at tt, ss and ff, with ss at code 1 (9.83 GHz) and a
   code to spare.

Macro: the band run out to the buffers
   The first macro placed the three buffers side by side right of the core, under the band, and
   ran the node buses and their vss shields on to tank pins at the right edge (170 um more).
   Extracted, each ring node carried 93 fF against the core's 69.5 fF, 23.6 fF more, of which
   21 fF was to vss along the extension, where 5 fF is the budget. Without shields and with 1 um
   buses the extension still added 15 fF. The tank pins are now the left ends of the buses, at
   the macro's left edge, and the buffers stand in a column at the band's right end, turned so
   that their inputs face it. n1 and n3 reach their buffers by 36 um of TopMetal1 down and up,
   n2 by an equal run along its bus from further back. Each node now carries 5.8 to 6.1 fF more
   than in the core alone, the buffer's input plate included, where the schematic had 3 fF.

Macro: clock pairs of one length but not one load
   In the column, the lower a buffer, the further right its pair turns down, so that every clock
   wire has one length and crosses five others. The wires still differed by up to 1.9 fF: the
   lowest pair's outer wire ran 3 um from the decoupling MIM's vss drop, and the upper pairs run
   more of their length on Metal4 and less on Metal5. The decoupling moved 8 um further out, and
   each upper wire runs on Metal5 below the lowest pair for as long as its pair's horizontal run
   falls short of the lowest pair's. The six wires carry 27.9 to 29.0 fF, the p wires 0.8 fF more
   than the n wires because of the buffer cell's own outputs (11.9 against 11.3 fF).

Macro: extracted macro twice as slow
   The lock run at tt took 219 CPU s on the extracted macro against 100 s with the schematic
   periphery. Magic leaves each rppd body as a net of its own tied to ground through 1e15 ohm,
   and the 66 such nets and their 530 coupling capacitors made the run stiff. ilitra/fingers.py
   now moves those nets' capacitance to vss and drops the ties: 149 s at tt, with the phase
   error, duty cycle, swing and spur within 0.001 degree, 0.002 point, 0.1 mV and 0.01 dB of the
   unreduced netlist at tt and ss (lock runs in build/speed). Moving every coupling under 0.3 fF
   to vss as well would give 139 s but moved the phase error by 0.04 degree and the duty by 0.05
   point, so it is not done.

Macro: CPU over budget, attempts on the simulator
   On the extracted macro the whole CI takes 253.1 CPU minutes against its 150 (clean-clone
   run of 3d5d456, README, CPU). The final 13 ns transient of one lock run at tt (code 3, copies
   of the run folder in build/speed, commit 4984efb) took 71.9 CPU s for 6546 time points and 20209 iterations, and 55 s
   of its 70 s analysis time went to loading the devices, against 1.3 s to solving the matrix.
   Three attempts on the simulator, each compared on the same transient:

   1. The KLU solver in place of Sparse gave 123 s against 130 s for the whole lock run with
      every figure unchanged, since the solve is a small share.
   2. reltol = 1e-3 in place of 1e-4 at the 2 ps largest step gave 66.8 s, with the duty cycle
      0.012 point and the phase error 0.003 degree away, because the step stays at its 2 ps
      bound.
   3. reltol = 1e-3 with a 4 ps largest step halved the time points (38.8 s), but moved the
      duty cycle from 49.78 to 50.12% and the swing from 618 to 598 mV. trtol = 20 with 4 ps
      gave 47.0 s and 50.10%. Against a 1 ps step (127.5 s, 49.71%, 622 mV) the 2 ps step is
      within 0.07 point, and the duty cycle's smallest margin is 0.25 point (50.75% at ff in the
      last clean-clone run), so the 2 ps step stays. Without a largest step ngspice takes the
      1 ps print step as its bound.

   None of these reaches the budget, because a simulated nanosecond of the macro costs about
   5.5 CPU s at the step that the ring's edges need. Only fewer or shorter transients can close
   it, and each cut needs a run that shows its figures move by less than a tenth of their
   margin. The overrun stands in signoff/pending.

Macro: duty cycle low at ss
   On the extracted macro the clocks' duty cycle fell by 0.36, 0.30 and 0.17 point at tt, ss
   and ff against the schematic periphery (49.62% at tt, 49.57% at ss and 9.75 GHz), and one
   of 20 mismatch samples at ss and 9.75 GHz gave 48.88% (row yield_duty, 49 to 51). Equalising
   the buffers' source nodes (src_p carries 10 fF more than src_n through the degeneration
   MIM's bottom plate), their sense nodes or their gate nodes in a copy of the netlist moved
   the duty by less than 0.06 point. Taking 30% off each clock wire's capacitance to vss moved
   it by -0.54 point at ss and -0.09 at ff: more load slows the edges that the single-ended
   drive leaves unequal, mostly where the buffers are slow. Each clock wire now carries a
   1.3 um MIM to vss in the macro, beside the buffer column: tt 49.78% at 10 GHz, ff 50.75% at
   10.3 GHz, and 49.25 to 50.60% in the 40 samples at ss (scratch runs in build/chk, yield3 and
   yield4). A 1.8 um MIM gave 50.87% in one sample at 9.75 GHz, with the samples at 10.25 GHz
   higher still. Every added device changes each sample's draw, so the two MIM sizes were
   judged on different draws.

Macro: slow phase after a pd pulse
   On the extracted macro at ss, the clk0 phase after a 1 ns pd pulse still crept by about
   1 degree a ns 23 ns after the pulse, slowing with a time constant near 12 ns, so the lock
   measure found no final phase in the 24 ns that the powerdown bench ran, and the bench's post
   stopped (first clean-clone CI run on the macro). At tt the same lock took 1.2 ns. The bench
   now runs 40 ns after the pulse. The drawn bias reaches its reference about 2 ns later than
   the schematic at ss (its own bench), which also moved the start-up at ss from 5.9 to 8.7 ns.
   With 40 ns the second clean-clone run measured 10.02 ns at ss against the row's 10 (1.62 and
   5.59 ns at tt and ff), where the schematic periphery gave 6.80 ns. Probes of that run at ss
   (scratch copy, build/speed/pd_diag) show the pulse leaving the beta multiplier at about a
   quarter of its current: nd falls from 0.394 to 0.340 V and vtail_ring from 0.552 to 0.476 V,
   the kick disarms once xnsense outruns the 5 uA pull-up, and the reference crawls back over
   some 20 ns, dragging the tails and the ring's phase with it. Two attempts on the kick's
   disarm level, each a powerdown and a startup run at ss on a copy of the macro's netlist:
   xnsense at 8 um (half) gave 10.02 ns again and a wake of 9.20 ns, and at 4 um gave 9.42 ns
   but a start-up of 10.88 ns against the startup row's 10. Neither is taken, and the row is
   missed by 0.02 ns at ss in the last run.

   The cause lay in the power-down rather than in the kick. xpgoff and xndoff pulled pgate to
   vdd and nd to vss, so every pd, however short, discarded the loop's state, and the loop
   settles slowly from either side because pgate carries 257 um of PMOS gate against the core's
   35 uA a side at ss. On the bias alone at ss (scratch transients with the bias bench's
   loads), an overshoot to three times the reference after the kick of a 10 um MIM decayed with
   a time constant near 4 ns, on the drawn bias and on the schematic alike, and as slowly on the
   schematic with either cascode gate held by an ideal source, so the cascode bias is not the
   slow part. The disarm level only chose the side of the approach. A disarm at a tenth of the
   reference left the slow climb after the pulse, and a later disarm left an overshoot after the
   supply ramp that decayed just as slowly, which is why the 4 um sense device traded the pulse
   row against the start-up row.

   The loop is now held through a power-down instead of being reset. Every PMOS mirror draws
   from vdd_mirror behind a 64 um header (xhead), and the beta multiplier's NMOS side, its
   cascode bias and the sense device return to vss_core through a 16 um footer (xfoot). Both
   open in power-down, so pgate, nd and the cascode gates float. pgate follows vdd_mirror down
   and nd follows vss_core up, and both return as the switches close. The tail references are
   still pulled to vss. The header drops 30 mV at ff and the footer under 10 mV, the same for
   every mirror and for both sides of the core. The kick is still needed after a power-down
   held through the supply ramp, where the held loop is at zero, and after a long power-down,
   where the tail references must be recharged. With the sense device cut off by the footer,
   xpsupd (now 0.5 by 1 um) lifts su to 0.78 V in 10 ns at ss, and a 1 ns pulse leaves su at
   0.12 V at ss and 0.27 V at ff, under the kick threshold. After the pulse the ring tail
   reference dips by 5% at ss and 28% at ff, where the clamps are strongest, and is back within
   10% after 1.9 ns at ff (scratch transients of the drawn bias alone).

   The drawn bias started late because of su. The drawing puts about 60 fF of wiring on su,
   more than the 5 um MIM's own capacitance, so a 1 ns supply ramp lifted su only to 0.58 V at
   ss and the kick stayed weak until the 5 uA pull-up had raised su further. The reference
   reached 50 uA 5.25 ns into the ramp (bias bench, ss), against 3.07 ns on the schematic
   (scratch transient). xcsu is now 6.5 um, which lifts su to 0.67 V, and the reference reaches
   50 uA after 3.60, 1.95 and 1.38 ns at ss, tt and ff (bias bench). A 7.5 um MIM gave 2.94 ns
   at ss but an overshoot to 2.1 times the reference against 1.7 times at 6.5 um (scratch
   transients of the drawn bias alone), and was not tried on the macro. The larger MIM also
   arms the kick more slowly in power-down: with the 5 um MIM the wake at ss took 7.00 ns and
   the start-up 8.98 ns (build/speed/pd1_ss, su1_ss), and with 6.5 um 8.00 and 7.48 ns.

   Pulses of 0.5 and 0.7 ns at ss (Short pd pulse) now lower the ring tail reference by 1% at
   most. Pulses between about 2 and 10 ns are not covered by the powerdown bench. At ss they
   stop the tail references while su is still under the kick threshold, so the tails recharge
   on their own current. After a 4 ns pulse at ss the loop is back at once and the ring tail
   reference within 10% after 7.6 ns, where the previous bias overshot to four times the
   reference. At ff the kick fires after 4 ns, the reference overshoots by 26% and is within
   10% after 2.3 ns (scratch transients of the drawn bias alone).

   Figures with the held loop, on the extracted macro (powerdown, startup and lock benches, one
   corner a run, build/speed/f_powerdown_CORNER, f_startup_CORNER and f_lock_tt) and of the
   bias bench (signoff run signoff/bias.toml, which also passes DRC, LVS and extraction):

   ======  ===============  =========  =======  ==========  =======  ========
   corner  t_pulse_wake_ns  t_wake_ns  i_pd_ua  t_start_ns  iref_ua  power_mw
   ======  ===============  =========  =======  ==========  =======  ========
   tt      0.006            7.49       15.9     3.18        98.2     22.44
   ss      0.010            8.00       16.7     7.48        70.5
   ff      0.001            7.19       24.5     1.18        146.9
   ======  ===============  =========  =======  ==========  =======  ========

   pd_ramp_locked is 1 at every corner. t_pulse_wake_ns is a few ps because the clocks never
   leave the 45 degree window after the pulse. The clean-clone run of adbb5c6 gave for the same rows
   1.62, 10.02 and 5.59 ns (pulse), 7.70, 8.80 and 7.09 ns (wake), 14.5, 14.9 and 24.6 uA,
   3.18, 8.69 and 1.69 ns (start-up) at tt, ss and ff, and 22.47 mW.

Macro: model parameters from the reduced core
   The grounding of the rppd bodies' capacitance (Macro: extracted macro twice as slow) applies
   to the extracted core too, whose block runs give the model its parameters. In the first
   clean-clone run on the macro the loaded Q rose from 3.70, 3.75 and 3.48 to 3.88, 4.38 and
   3.55 at tt, ss and ff, the gain margin fell from 1.23 to 1.12 at tt, and model_agreement
   went from -2.5, -7.6 and -8.4% to -11.8, -12.9 and -19.3% against its limit of 20, while the
   transistors' lock band moved by at most 0.1 GHz. The ring gates' bias resistors lie under
   their own gate wiring, and their bodies' capacitance now loads the gates where it coupled
   them before. Splitting each body's capacitance between its resistor's two terminals would be
   closer to the drawn resistor, and was not done. The row stands in signoff/pending.

Macro: fault copies drawn side by side
   In the second clean-clone run on the macro the faults check built its patched copies at
   once, and the decoder fault's copy stopped in `make layout`: the kit's PCell library writes
   and removes /tmp/via_stack_code_pre.py as it loads, and the other copy's drawing removed it
   first. `make layout` now runs each drawing under flock on one lock file in /tmp.

Macro: fault patch behind the bias
   The first clean-clone run with the held bias loop met all 29 rows, but its faults check
   could not plant tests/faults/doubler_tail_third.patch, whose context still held the mirror
   xpt2 on vdd. The patch now carries the bias as it is, and tests/test_fault_patches.py
   applies every fault patch to the tree in a dry run, so `make test` stops on a stale patch in
   seconds.

Bias: fingers drawn too narrow
   The kit's nmos and pmos PCells take w as the total width, and the bias script first passed
   the finger width. xshunt's fingers came out at 0.167 um, off the 10 nm grid, and DRC reported
   Gat.c, Cnt.f, pSD.i and Act.b. The script passes the total width.

Bias and decoder: pSD between PMOS devices
   The pmos PCell draws its own NWell and pSD, the pSD 0.18 um past the active area, so PMOS
   devices 0.4 um apart left 0.04 um between implants against pSD.b's 0.31 um. One pSD box now
   covers each PMOS row.

Bias: open nets from stub tracks
   The bias script chose which nets need a vertical between its routing channels before it had
   added the resistor terminals, so refon and vin got tracks with no connection (M3.d, and an
   open in LVS). The resistor nets are counted first.

Buffer: lying resistors too close
   The filter resistors and the 28 um sense loads were first stacked 1.2 um apart, against
   Sal.b (0.42 um) and EXTB.b (0.31 um), and the ptap1 ties of the tail rail came within 0.31 um
   of the sense loads' EXTBlock. The loads now sit 1.4 um apart and 1.4 um above the filters,
   and the ties 0.1 um higher.

Buffer: unequal outputs
   The pair's output track first ran beside src_n for 26 um, and the extracted outp carried
   15.3 fF against 12.1 fF on outn. The tracks are ordered outn, src_n, src_p, outp, and the
   source tracks end at their columns: 11.9 and 11.3 fF.

Buffer: duty cycle of the block alone at ff
   The buffer's own configuration drives its input with a 10 GHz sine through 100 ohm. There the
   duty cycle is 51.88% at ff extracted and 51.80% on the schematic (50.96 and 49.87% at tt and
   ss), against 49.62 and 49.56% at tt and ss when the ring drives the buffers in the macro
   (lock bench, build/macro_lock and build/speed). Driving the block at the ring node's 0.42 V and from the bias block itself in place of
   an ideal 100 uA reference gave 51.5%, so the sine drive is not the ring node's waveform. The
   row stands in signoff/pending.

Crossed corners
---------------

Trim rows with transistors and passives crossed
   `make crossings` (extracted core) gave a largest trim step of 2.11% (row: 2) with ff
   transistors at 1.32 V and 85 C against wcs resistors and capacitors, and a span of 10.96%
   (row: 12) with ss transistors at 1.08 V and -20 C against bcs ones. A rerun of the trim
   bench at both crossings on the same extraction (runs build/tr0_fps and build/tr0_spf) gave
   14.58% and 2.11% (switched fraction 33.9%), and 10.98% and 1.59% (24.6%).

   Seven steps of at most 2% and a span of at least 12% hold the switched fraction between
   27.2% and about 31.9%, a ratio of 1.17, against 1.39 between these crossings. Small-signal
   AC runs at 10 GHz on the extracted core, made by hand outside the benches, split the spread
   in two. At n1 the code-0 node is 237 fF at tt and code 7 adds 70 fF. Each off unit is its
   MIM (18.4 fF for unit 1) in series with 22.4 fF at its drain (6.7 fF of wiring, 15.7 fF of
   switch), so the switched capacitance grows as the MIM to the power 1.55, while only 39% of
   the code-0 node follows the MIM. From capacitance alone, the fraction is 26.2% with bcs and
   33.1% with wcs capacitors at tt transistors, but 29.5% and 29.6% with ss and ff transistors
   at typical capacitors. The transistor part comes from the oscillation itself. The
   120-degree mode needs 60 degrees from each tank, so it runs above tank resonance by a share
   set by the node's loss against its susceptance, and the trim bench's fractions are 0.96
   (ss) to 1.12 (ff) times those of the small-signal phase condition with the measured node.
   The hand calculations below scale the measured parts of the node and keep those factors.

   1. A larger MIM share of the node (run folders build/tr1_*). The fixed capacitors went
      from 16 to 97 fF (8 um square), the units from 1.00 to 1.45 times their area (the same
      width, longer) with the switches scaled alike, and the tank inductors from 1.3 to
      0.85 nH. The hand calculation gave a ratio of 1.34, a largest step of 2.09% at the first
      crossing and a span of 11.2% at the second. The trim bench gave 13.93% and 2.21%
      (switched 32.2%) with slow passives, 10.93% and 1.77% (24.4%) with fast passives, a
      ratio of 1.32. The steps now rise with the code (1.86 to 2.21% with slow passives),
      because the smaller tank takes back less of each step. At tt the span was 12.19% and
      the step 1.96%, at ff 11.56% and 1.69%. At ss codes 6 and 7 stopped oscillating within
      the 5 ns run (clk0 at 35 and 24 mV), because the tank's parallel resistance, and the
      ring's loop gain with it, fell by 35%.
   2. Narrower switches against the off capacitance (build/tr2_*). The switches went from
      1.6 to 0.96 um a fF (0.51 of their width) with the units at 0.85 of their area and
      1.4 nH tanks. The drain falls to about 15 fF, which cuts the capacitance-only ratio
      from 1.29 to 1.27, but the 42 ohm switches take back more of each step at the wcs
      corners, and the hand calculation gave a ratio of 1.38. The trim bench gave 15.68% and
      2.27% (switched 36.9%) with slow passives and 11.92% and 1.72% (27.0%) with fast
      passives, a ratio of 1.37. The units came out 9% too large, and at tt the step was
      2.01% (span 13.93%), at ss 13.23% and 1.96%, at ff 13.53% and 1.98%, with code 7 at
      9.866 GHz, above f_trim. Scaling the units back gives the spread of the bank as built.
   3. A moderate MIM share with a flatter unit profile (build/tr3_*). The fixed capacitors
      went to 55 fF (6 um square), the units to 1.25 times their area in total with 2% growth
      from unit to unit in place of 4%, the switches stayed at 1.6 um a fF and the tanks went
      to 1.05 nH, which keeps 81% of the parallel resistance. The hand calculation gave a ratio
      of 1.36. The trim bench gave 13.82% and 2.15% (switched 31.9%) with slow passives, now
      with the first step the largest, and 10.31% and 1.56% (22.9%) with fast passives, a
      ratio of 1.39. At tt the span was 12.13% and the step 1.87%, at ss 12.47% and 1.97%
      (code 0 at 9.883 GHz, 0.3% above f_trim), at ff 12.22% and 1.83%, so every locked row
      holds but with less margin than the bank as built.

   None of the three closes either crossing. Only attempt 1 narrowed the spread, and it did so
   by lowering the tank's parallel resistance until the ring stopped at ss. The capacitance-
   only ratio cannot fall below about 1.15 however much fixed MIM is added, because the
   switched part still grows as the MIM to the power 1.55, and the transistor part adds about
   1.08 on top, against the 1.17 that the rows allow. Closing both rows needs a unit whose off
   state follows the MIM (a MIM across each switch, several times the switch's own capacitance,
   would bring the power towards 1.2 at the cost of a node near 1.8 times larger and a smaller
   tank), or a fourth trim bit, which the 3-bit pins do not allow. The bank is left as built.

Model
-----

Model lock range (row model_agreement), attempts
   Each attempt ran the lockrange bench on the extracted core. The transistors' ranges are
   13.45, 10.62 and 15.63% at tt, ss and ff.

   1. The thesis' equations (7) to (11), with the tank from an ac run of one loaded ring node
      (8.21 GHz, Q = 3.26 at tt) and I_osc taken as the free-running node swing over |Z|
      (r = 0.32). The model gave 26.4% at tt, 96% too wide.
   2. The stage block (n1 driven from a replica of n3 at the free-running swing, with and
      without injection). r was taken from the node's move under injection (0.269 at tt), and
      the loaded Q from the stage's large-signal turn at five frequencies (4.06). The model gave
      20.6, 18.5 and 22.4%, which is 54, 74 and 43% too wide. The low edges fell within 50 MHz of
      the transistors' at every corner, and the high edges lay 0.2 to 0.4 GHz above them.
   3. The stage block showed that above f_free the stage's gain at the free-running swing falls
      below one (0.83 at 10.7 GHz, tt). The ring therefore runs out of amplitude before it runs
      out of phase, while the thesis takes I_osc as fixed whatever the swing. An amplitude
      condition was added, so that each node keeps 1/g of its free-running swing, with g taken
      as the gain at a quarter of the swing over the gain at full swing (1.29 at tt). The model
      gave 16.7, 15.2 and 17.2%, which is 24, 43 and 10% too wide.
   4. g is now taken from the swing below which the free-running mode grows again. A small probe
      tone at f_free rides on a lock tone at 1.06 f_free, at the full and at 0.8 of the
      free-running swing, and the probe's gain reaches one at 0.85, 0.95 and 0.80 of the swing
      at tt, ss and ff. The model gives 15.1, 11.6 and 17.6%, which is 12.1, 9.7 and 12.5% too
      wide, and the row is met. The high edges still lie 0.05 to 0.22 GHz above the
      transistors'. With the stage runs at the IP's own largest step of 2 ps in place of 1 ps
      (CI run), the model gives 15.5, 12.3 and 17.8%, which is 15.4, 15.6 and 14.0% too wide.

Model within 10% of the transistors, attempts
   The model met its row by 4.4 points but was always wide, with both edges outside the
   transistors' (low edges 20 to 75 MHz low, high edges 90 to 220 MHz high). The stage block
   showed that the stage's drain current is far from fixed: its large-signal gain at 0.7 and
   2.0 of the free-running swing is 1.10 and 0.68 at tt, so the current grows about as the
   swing to the power 0.6. Each attempt below reran the model's block runs on the folders of
   three lockrange runs of the landed design (extracted core, `signoff sim` runs build/lr_tt,
   build/lr_ss and build/lr_ff, transistors' ranges 13.45, 10.62 and 15.63%).

   1. The current as a power of the gate swing, a^s, with s fitted through the stage's
      large-signal gain at 0.8 and 1.2 of the free-running swing (0.65, 0.71 and 0.66). The
      node swings and the injection ratio, r / a^s, are settled round the ring together. The
      model gave 12.54, 10.39 and 13.93%, which is 6.8, 2.1 and 10.9% too narrow. The low edges
      now lay 24 to 120 MHz above the transistors', and the high edges within 50 MHz of them.
   2. The describing function tabulated at nine swings from 0.6 to 2.0 of the free-running
      swing. Its exponent falls from 0.74 at 0.6 to 0.45 at 2.0 (tt), and the model's locks
      visit swings of 0.8 to 1.6. The model gave -5.5, -2.1 and -9.8%, at the cost of nine
      stage runs a corner.
   3. A quadratic on log scales, ln h = s ln a + c (ln a)^2, through the stage's gain at 0.7,
      1.3 and 1.7 of the free-running swing (s 0.62 to 0.68, c -0.20 to -0.26). The model gave
      12.76, 10.41 and 14.15%, which is 5.1, 2.0 and 9.5% too narrow, for three stage runs a
      corner. This is the model as built. The ff low edge still lay 85 MHz above the
      transistors', and how the transistors' ring holds its swing near the low edge was not
      examined. With the resized doubler and the vmid buffer (runs build/m2_lr_tt, _ss, _ff)
      the model is 1.6, 6.5 and 7.7% narrow at tt, ss and ff.
