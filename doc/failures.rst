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

   The span row is met and the step row missed at every corner. The step row stands in
   signoff/pending.

vmid collapse
   The first mid-rail divider had 75 kohm of source resistance, and the hold resistors of the
   switches that are on pulled vmid towards ground. The divider is now 5 kohm a side and the
   hold resistors 16 kohm, which keeps vmid near 0.3 V at the worst code.

Doubler
-------

Too linear at 2 x 8 um
   The pair ran close to linear and gave a 2f current of only 0.3 to 0.45 of its tail current.
   At 2 x 32 um the lower current density gives class-C conduction and a ratio near 0.6.

Pair in triode under the cascode
   A diode on top of a tail replica put the doubler gate bias at 1.30 V at tt and 1.43 V at ss,
   and a 16 um cascode needed 0.8 V of Vgs. The gate bias is now one diode above vss and the
   cascode 32 um.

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
