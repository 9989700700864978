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
   resonance at lower Q, which takes back part of each step. No choice of weights then gives
   12% of span with every step within 2%. A parallel loss of about the same Q was added at each
   ring node (ilitra_core), whose Q rises with capacitance, so the loaded Q holds near 5 across
   the codes.

vmid collapse
   The first mid-rail divider had 75 kohm of source resistance, and the hold resistors of the
   switches that are on pulled vmid towards ground. The divider is now 10 kohm a side and the
   hold resistors 62 kohm, which keeps vmid above 0.3 V at the worst code.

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

Bias replica above the supply
   The buffer's gate bias replica wanted 1.55 to 1.68 V. With an 8 um replica diode the feed
   runs into triode at ss and vb_buf follows vdd less about 0.1 V, which the buffer accepts.

Bias
----

Start-up lock-up
   A single start-up device between the two gate nodes only shared charge, and the reference
   stuck with both nodes at 0.06 V after a slow ramp. Two kick devices, a longer pull-up and a
   quarter-size sense device now start it from both ramps at every corner.

PMOS mirrors in triode
   With a 4/1 um PMOS diode for the cascode gate, the mirrors had 0.05 to 0.07 V across them. It
   is now 1/1 um.
