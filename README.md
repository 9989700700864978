# Ilitra

Ilitra is a 10 GHz three-phase injection-locked LC ring oscillator on IHP SG13G2, for the
transmit clock of an optical-link transceiver. A three-phase 5 GHz reference from the host PLL
drives three push-push doublers, and their 10 GHz drain currents lock a three-stage LC ring at
0, 120 and 240 degrees. Three CML buffers deliver the phases to the serializer. A 3-bit
trim code trims the free-running frequency once per corner: a static decoder turns it into
seven thermometer lines, which switch seven capacitor units at each ring node. A self-biased
cascode reference sets every tail current from the one 1.2 V supply, and a flipped voltage
follower holds the off trim switches' drains at vmid. The pd pin turns every current off.

```
 ref0 ±   ──► doubler A ──► n1 ──► cml_buffer ──► clk0 ±
 ref120 ± ──► doubler B ──► n2 ──► cml_buffer ──► clk240 ±
 ref240 ± ──► doubler C ──► n3 ──► cml_buffer ──► clk120 ±
             ring: n3 ─► g1, n1 ─► g2, n2 ─► g3, one shared tail
             trim0..2 ──► trim_decoder ──► th1..th7 ──► trim_bank at n1, n2, n3
             inductor_q10 (1.3 nH, Q = 10) from vdd to n1, n2, n3, outside the macro
             pd ──► bias (every current off) ──► tail and gate bias voltages
                    bias ──► vmid_buffer ──► vmid to the off trim switches
```

Doubling reverses the phase order. The ring node n2 lags n1 by 240 degrees and n3 lags it by
120 degrees, so ref120 injects n2 and ref240 injects n3, and clk120 is taken from n3.

## Results

Every figure in the first table comes from one `bash .ci/run` on a clean clone (commit 3d5d456),
whose `signoff run signoff/ilitra.toml` simulated the extracted macro (core, bias, vmid buffer,
decoder, buffers and the wiring between them, see Layout) with the three tank inductors as
lumped models on its tank pins. Its last line is SIGNOFF PASS, and every configuration of a
drawn cell passes except the buffer's, which ends SIGNOFF OPEN on its block duty-cycle row
(signoff/pending, see Output buffer). signoff labels a row "on the schematic" where its bench
also runs schematic blocks: the block benches, and lockrange and noise, whose model parameters
come from block runs. Corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, res and cap wcs) and ff
(1.32 V, 85 C, res and cap bcs). The run leaves its table in build/signoff/ilitra/spec/table.md.
The model and noise rows are model figures from block runs of the extracted core, and noise is
an estimate from .noise.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function: locked at 10.0 GHz | 1 | 1 | 1 | 1 | met |
| phase_error at 9.7, 10.0, 10.3 GHz (deg) | at most 2 | 0.16 | 0.20 | 0.18 | met |
| yield_lock, 20 samples at 9.75 and 10.25 GHz | 1 | | 1 in all 40 | | met |
| yield_phase, 20 samples at 9.75 and 10.25 GHz (deg) | at most 3 | | 1.20 | | met |
| lock_low (GHz) | at most 9.7 | 8.900 | 9.106 | 8.659 | met |
| lock_high (GHz) | at least 10.3 | 10.91 | 10.56 | 11.38 | met |
| startup (ns) | at most 10 | 3.18 | 7.48 | 1.18 | met |
| relock, worst of 9.7 and 10.3 GHz (ns) | at most 20 | 0.97 | 2.28 | 0.76 | met |
| bias_startup, 1 ns and 10 us ramps (uA), schematic bias block | at least 50 | 98.2 | 70.5 | 146.9 | met |
| power at 10.0 GHz (mW) | at most 45 (tt) | 22.44 | 13.85 | 37.75 | met |
| trim_span (%) | at least 12 | 12.59 | 12.50 | 12.18 | met |
| trim_step (%) | at most 2 | 1.82 | 1.83 | 1.80 | met |
| model_agreement, model range against the transistors' (%) | within 20 | -11.8 | -12.8 | -15.7 | met (model) |
| noise, in-lock excess over reference + 6 dB at 1 MHz (dB) | within 1 | 0.30 | 0.41 | 0.47 | met (estimate from .noise) |
| stretch_range, lock range at tt (%) | at least 10 | 20.26 | | | met (stretch) |
| stretch_single_phase, range ratio at tt, schematic cells with the core's wiring | at least 1.3 | 0.906 | | | missed (stretch) |

The lockrange bench decides each edge point on a 16 ns run that it reads after 10 ns, and keeps
the inner point of a 40 MHz bisection. Near an edge the lock has not settled within that run, so
points that do lock are counted as unlocked. Every band found by these edge runs (lockrange,
`make drive`, `make crossings` and single_phase) therefore comes out narrower than the settled
band, which errs on the safe side for lock_low and lock_high. The model_agreement figures
compare the model with these narrow bands, so they are optimistic and overstate the row's
margin.

Project rows, which the configuration adds to the specification's:

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| lock_low_drive, lock_high_drive at 175 mV a side (GHz) | at most 9.7, at least 10.3 | | 9.416, 10.44 | | met |
| injection, one doubler's 2f current at 250 mV (mA), schematic doubler block | at least 0.47 | 0.99 | 0.71 | 1.22 | met |
| doubler_stress at 375 mV (V), schematic doubler block | at most 1.5 | | | 1.02 | met |
| vmid_spread over the trim codes (mV) | at most 30 | 7.3 | 7.5 | 8.5 | met |
| vmid_phase_margin at codes 0 and 7 (deg), schematic vmid buffer and banks | at least 45 | 57.8, 66.1 | 62.4, 70.9 | 53.8, 63.7 | met |
| power_budget at 10.0 GHz (mW) | at most 23 (tt) | 22.44 | | | met |
| pd_current, supply current with pd asserted (uA) | at most 50 | 15.9 | 16.7 | 24.5 | met |
| wake, lock after pd falls (ns) | at most 10 | 7.49 | 8.00 | 7.19 | met |
| pulse_wake, lock after a 1 ns pd pulse while locked (ns) | at most 10 | 0.006 | 0.010 | 0.001 | met |
| pd_ramp_locked, pd held through the supply ramp | 1 | 1 | 1 | 1 | met |
| duty_cycle at 9.7, 10.0 and 10.3 GHz (%) | 49 to 51 | 49.56 to 50.20 | 49.91 to 50.14 | 50.17 to 50.76 | met |
| yield_duty, 20 samples at 9.75 and 10.25 GHz (%) | 49 to 51 | | 49.54 to 50.83 | | met |
| buffer_phase_margin, servo loop at the operating point (deg), schematic buffer and bias | at least 45 | 122.6 | 134.6 | 104.2 | met |

Other figures from the same CI run:

| Figure (CI run, extracted macro) | tt | ss | ff |
|---|---|---|---|
| chosen code, free-running (GHz), residual against f_trim (%) | 3, 9.862, +0.12 | 1, 9.847, -0.03 | 6, 9.891, +0.42 |
| lock band after trim (GHz), range (%) | 8.900 to 10.906, 20.3 | 9.106 to 10.563, 14.8 | 8.659 to 11.375, 27.1 |
| trim codes 0 to 7 (GHz) | 10.409 to 9.175 | 10.029 to 8.849 | 10.978 to 9.718 |
| switched_pct, all units against none (%) | 28.7 | 28.5 | 27.6 |
| vmid at codes 0 and 7 (V) | 0.695, 0.688 | 0.706, 0.698 | 0.678, 0.670 |
| clock swing while locked at 10 GHz (mV peak-to-peak differential) | 618 | 501 | 683 |
| clock duty cycle at 9.7 to 10.3 GHz, furthest from 50% (%) | 49.56 | 50.14 | 50.76 |
| sub-harmonic spur at 9.7 to 10.3 GHz, worst clock (dBc) | -45.8 | -46.3 | -43.3 |
| even-odd period difference at 9.7 to 10.3 GHz, largest (ps) | 0.39 | 0.30 | 0.55 |
| t_settle_ns, 2 degree settling from power-up (information, target 20) | 15.8 | 16.3 | 15.6 |

The bank is centred so that ss, whose lock band is the narrowest, is trimmed at code 1 with
code 0 to spare. The vmid buffer holds vmid within 8.5 mV over every code (see Power). The
buffers' duty-cycle servo (see Output buffer) and the small load on each clock wire hold every
clock within 50 ± 1% at every corner and lock frequency and in every mismatch sample, with 0.24
point to spare at ff and 10.3 GHz (50.76%) and 0.17 point in sample 10 at 10.25 GHz (50.83%).
The worst mismatch sample gives 1.20 degrees of adjacent-phase error (sample 12 at 10.25 GHz),
within the servo's 1.5 degree design target. Every device added or removed changes each
sample's draw, and the draws of earlier netlists gave 1.29 to 1.89 degrees. The
start-up at ss takes 7.48 ns, against 8.69 ns before the bias's start-up capacitor was enlarged
for the wiring on its arming node (doc/failures.rst, Macro: slow phase after a pd pulse).

### Power

The lock bench prints the supply current of each block while locked at 10 GHz, from the drain
currents of the devices through which the block draws from vdd. In the extracted macro these
devices carry their schematic names (ilitra/fingers.py names each merged device after the one
schematic transistor with its nets, so xbias.xp1 is xxbias_xp1), and a branch whose probes read
zero is not printed, because ngspice reads a missing device as zero. The core (ring tail and
doublers) is the rest of the supply current. The CI run gave, at fin = 5 GHz:

| Branch (mA) | tt | ss | ff |
|---|---|---|---|
| bias | 0.725 | 0.524 | 1.091 |
| vmid buffer, at the chosen code | 0.502 | 0.250 | 0.921 |
| buffer clk0, clk120, clk240 (each, servo included) | 2.259 | 1.545 | 3.329 |
| core, the rest (ring tail 5 mA at tt and three doublers) | 10.69 | 7.42 | 16.60 |
| whole supply | 18.70 | 12.83 | 28.60 |
| power (mW) | 22.44 | 13.85 | 37.75 |

The figures are those of the schematic periphery within 0.1 mW, except that each drawn buffer
draws about 0.03 mA more than the schematic buffer.

The vmid buffer replaced an 82 ohm divider that took 7.3 mA (8.8 mW at tt). It is a folded
flipped voltage follower with a PMOS shunt to vdd, fed by an 11.7 kohm divider, and draws
0.22 mA at tt with no trim unit switched in. The rest of its current at the chosen code is the
hold current of the switched units, which it sources. Its loop has 54 to 71 degrees of phase
margin at codes 0 and 7 at every corner, with unity-gain frequencies of 260 to 570 MHz
(vmid_loop, Middlebrook's double injection at the shunt gate). The doubler tails' reference
carries 90 uA, which puts the IP at 22.4 mW at tt against the 23 mW target (doc/failures.rst,
Doubler).

### Power-down

pd at vdd turns every current off. Two inverters in the bias square the pd edge. The bias
opens its loop at both rails rather than resetting it. Every PMOS mirror draws from vdd_mirror
behind a header switch, and the beta multiplier's NMOS side returns to vss_core through a
footer switch, so pgate, nd and the cascode gates float and keep their charge. The tail
references are pulled to vss, and the vmid buffer opens its divider and clamps vmid to vss.
vb_dbl is left on its diode, so the doubler gates need not recharge their coupling capacitors
on wake. The ring gates stay at vdd through their rppd, the clocks rise to vdd through their
loads, and the decoder holds its lines. After a short pulse the held loop gives the reference
back as the switches close. A small PMOS lifts the kick's arming node su while pd is high, so
after about 10 ns of power-down, or a pd held through the supply ramp, the start-up kick fires
as pd falls and recharges the tails, however slow the edge.

The powerdown bench holds pd through a 1 ns supply ramp and releases it over 10 ns, checks that
the IP has locked, pulses pd for 1 ns and times the lock after the pulse, asserts pd for 20 ns,
takes the supply current over the last 4 ns, releases pd and times the lock again. Both locks
are timed to the start-up row's 45 degree window. The pulse is followed by 40 ns of run, set
when the former bias, which reset its loop in every power-down, left the phase creeping for
over 20 ns at ss (doc/failures.rst, Macro: slow phase after a pd pulse). With the held loop the
clocks stay within the 45 degree window through a 1 ns pulse, so its lock time reads a few ps.
Pulses of about 2 to 10 ns stop the tail references before the kick is armed, and they are not
covered by the bench (signoff/pending). The CI run gave:

| Figure (powerdown, CI run, extracted macro) | tt | ss | ff |
|---|---|---|---|
| pd_ramp_locked, locked after pd was held through the ramp | 1 | 1 | 1 |
| t_pulse_wake_ns, lock after a 1 ns pulse (ns) | 0.006 | 0.010 | 0.001 |
| i_pd_ua, supply current with pd asserted (uA) | 15.9 | 16.7 | 24.5 |
| t_wake_ns, lock after pd falls (ns) | 7.49 | 8.00 | 7.19 |

The bench runs 24 ns after pd falls, which is too short for the 2 degree settling. Runs of
45 ns (`signoff sim ... powerdown --at wake_run=45e-9`, made before the doubler was resized)
gave 22.4, 23.9 and 22.1 ns at tt, ss and ff, so the 2 degree
settling after a wake takes about 24 ns, against a design target of 20 ns that it misses.

Before the core was drawn, the schematic with estimated wire loads (30 fF at each ring node,
5 fF at each gate, 27 fF fixed tank capacitors and 1.5 nH tanks) gave these lock bands and
start-up times, one `signoff sim` run each. Every band edge clears its row by at least 2%.

| Figure (schematic before layout) | tt | ss | ff |
|---|---|---|---|
| lock band after trim (GHz) | 9.2875 to 10.7875 | 9.4375 to 10.6 | 9.25 to 11.1625 |
| t_start_ns | 2.88 | 5.60 | 1.89 |
| trim span, largest step (%) | 13.22, 1.90 | 12.84, 1.86 | 12.95, 1.88 |

### Output buffer

Each buffer is a CML pair of 12 um / 0.13 um with split 1.5 mA tails, whose sources meet
through 430 ohm of rppd in parallel with 0.49 pF, and 185 ohm rppd loads. Its input gate is
coupled from a ring node through 64 fF and its reference gate is held by 0.22 pF. A duty-cycle
servo sets the DC level of both gates. Each output feeds a sense pair in weak inversion through
2 kohm of rppd, which the sense gates turn into a low-pass filter, and the sense pair's 15 kohm
loads bias the input gate (through 20 kohm) and the reference gate about 0.1 V under vdd. A
rising average of clk_p - clk_n lowers the input gate and raises the reference gate, so the
loop is negative, and it settles within about 2 ns. The servo draws 30 uA from vb_tail.

One gate follows the ring node while the other is held, so the positive half of each clock
swings further than the negative one, and at 50% duty the differential clock averages about
28 mV at every corner. The sense pair is therefore unequal, 29 against 20 unit fingers, and
balances near that average. The servo halves the effect of the pair's offset on the rising
edges and no more, because the output average moves by a different amount at each gate for
the same edge shift (doc/failures.rst, Output buffer).

| Figure (CI run) | tt | ss | ff |
|---|---|---|---|
| servo DC loop gain (dB), unity-gain frequency (MHz), schematic buffer and bias, ring stopped | 2.7, 47.8 | 1.8, 31.6 | 4.1, 76.2 |
| servo phase margin (deg), gain margin (dB) | 122.6, 16.5 | 134.6, 18.5 | 104.2, 13.7 |
| differential output at the operating point (mV) | 11.7 | 8.6 | 16.9 |
| duty cycle at 9.7, 10.0 and 10.3 GHz (%), extracted macro | 49.56, 49.79, 50.20 | 49.95, 49.91, 50.14 | 50.17, 50.41, 50.76 |
| sub-harmonic spur at 9.7, 10.0 and 10.3 GHz, worst clock (dBc), extracted macro | -49.8, -47.5, -45.8 | -51.4, -48.2, -46.3 | -47.7, -45.4, -43.3 |
| even-odd period difference, largest (ps), extracted macro | 0.26, 0.34, 0.39 | 0.20, 0.26, 0.30 | 0.37, 0.46, 0.55 |

In the macro the buffers are the drawn cell (layout/cml_buffer.py), and each clock wire carries
a 1.3 um MIM to vss (about 3 fF) beside the buffer column. The drawn macro lowered the duty
cycle by 0.36, 0.30 and 0.17 point at tt, ss and ff, and one mismatch sample at ss fell to
48.9%. A little more load on each wire slows the edges that the single-ended drive leaves
unequal, mostly where the buffers are slow, so the MIMs lift the duty cycle at ss several times
more than at ff and centre the samples (doc/failures.rst, Macro: duty cycle low at ss). The
buffer's own configuration drives the cell alone from a sine through 100 ohm, where its duty
cycle is 51.88% at ff. That drive is not the ring node's waveform, and the row stands in
signoff/pending.

The duty cycle rises by about 0.6 point across the lock band at each corner, and the balance
point of the unequal pair follows n kT/q, so ff at 10.3 GHz runs highest. The spur and the
even-odd difference both come from the reference frequency that reaches the ring, and both rise
towards the high band edge.

### Reference drive

The injection is the 2f current of a class-C pair, and its tail is held in saturation (300 um /
0.25 um at 30 times a one-finger reference diode, Vdsat 0.124 V at ss), so the doubler's DC
current no longer follows the drive. Its 2f current still rises with the drive, as a class-C
pair's must, so the pair is sized for the band at the lowest drive at ss, and more drive only
widens the band. `make drive` runs lockrange at tt, ss and ff at 125, 175, 250 and 375 mV a
side, outside CI (logs in build/drive). Its last run, on the design before the buffers' servo
and the pd arming device (extracted core, schematic periphery), gave the table below. It was
not run again on the extracted macro. On the macro the CI run's bands at 250 mV moved by up to
0.10 GHz, its band at ss and 175 mV is 9.416 to 10.438 GHz, and its model figures are 4 to 11
points narrower (see Model).

| Corner | Drive (mV a side) | Lock band (GHz) | Range (%) | Injection ratio | Model band (GHz) | Model against transistors (%) |
|---|---|---|---|---|---|---|
| tt | 125 | 9.553 to 10.41 | 8.5 | 0.144 | 9.581 to 10.40 | -3.9 |
| tt | 175 | 9.381 to 10.62 | 12.4 | 0.248 | 9.401 to 10.69 | +2.8 |
| tt | 250 | 8.934 to 10.94 | 20.2 | 0.388 | 9.074 to 11.07 | -1.6 |
| tt | 375 | 8.350 to 11.50 | 31.7 | 0.536 | 8.819 to 11.49 | -17.0 |
| ss | 125 | 9.553 to 10.34 | 7.9 | 0.158 | 9.567 to 10.29 | -8.5 |
| ss | 175 | 9.416 to 10.47 | 10.6 | 0.248 | 9.416 to 10.49 | +2.1 |
| ss | 250 | 9.037 to 10.59 | 15.9 | 0.340 | 9.227 to 10.70 | -6.5 |
| ss | 375 | 8.900 to 10.75 | 18.8 | 0.380 | 9.142 to 10.80 | -11.6 |
| ff | 125 | 9.588 to 10.47 | 8.8 | 0.135 | 9.568 to 10.46 | +1.3 |
| ff | 175 | 9.244 to 10.78 | 15.4 | 0.246 | 9.357 to 10.81 | -6.1 |
| ff | 250 | 8.659 to 11.38 | 27.1 | 0.424 | 8.859 to 11.39 | -7.7 |
| ff | 375 | 7.903 to 11.62 | 38.1 | 0.659 | 8.652 to 12.19 | -10.9 |

Both lock rows hold at every corner and drive, 125 mV included, where the ss band ends 44 MHz
above 10.3 GHz. CI holds the ss band at 175 mV (rows lock_low_drive and lock_high_drive).
`make drive` decides its edges on the same 16 ns runs as the CI run (see Results), so the
model figures in the table are optimistic in the same way. At 375 mV the model is 11 to 17%
narrower than these bands, and its low edge lies 0.24 to 0.75 GHz above the transistors', where
the injection ratio reaches 0.38 to 0.66 and the ring's swing near the low edge was not examined.
The doubler block (rows injection, doubler_stress) shows the pair's drain-source room at the
current peak at ss and 375 mV (pair_ds_min 52 mV) and its largest terminal voltage at ff and
375 mV (1.02 V against 1.5 V).

### Single-phase comparison

The stretch row compares the lock range with three-phase injection against single-phase
injection at equal total 2f injection current. In the single-phase variant, doubler A (on n1)
has a three-fold tail (900 um in 90 fingers), and doublers B and C stay in place with ref120
and ref240 held at their common mode, so every ring node keeps its doubler's loading. Because
the variant changes a device inside the drawn core, both circuits run on the schematic cells.
The bench copies the ring, doubler and trim bank that signoff gives for the corner into its
run folder, with the extracted core's wiring added as cap_cmim and with the devices on the
kit's post-layout model (pre_layout=0), as extracted devices are. The loads are listed in
ilitra/single_phase.py: 67 fF at each ring node and 18 fF at each ring gate (couplings between
the nodes included), 17.5 fF at each doubler drain, 16 and 21 fF at its gates and 6.7 to 7.9 fF
at each trim switch drain. They were derived from the extraction of the core before the
doubler was resized, and were not derived again, so this row compares schematics with wire
loads of the previous drawing.

Doubler block runs at the corner, biased by the bias block, give the 2f currents. Doubler A's
three-fold tail gives at most 2.58 mA of 2f current (0.5 V a side), short of the three doublers'
2.97 mA at the nominal 0.25 V. The comparison is therefore made at the largest current doubler
A gives, and the drive search lowers the three-phase drive until the three doublers give the
same total. Both injections then lock at the trim code that the three-phase trim search chose.

The stage block runs of the wired three-phase core at the lowered drive give the model an
injection ratio of 0.335, so the lone node's ratio at equal current, three times that, passes
the model's reach of 1, and the bench prints the model's figures at equal power alone. The
schematic periphery that the bench builds lost its estimated wire loads when the blocks were
drawn, and the wiring that it adds to the core is not the extracted core's present wiring. The
CI run gave:

| Figure (single_phase, tt, schematic cells with the core's earlier wiring, CI run) | three-phase | single-phase |
|---|---|---|
| drive (V a side) | 0.206 | 0.5 on ref0 alone |
| total 2f current (mA), i2f_sum_ma and i2f_single_ma | 2.593 | 2.585 |
| DC current of each driven doubler (mA) | 1.89 | 5.67 |
| free-running frequency at code 4 (GHz) | 9.791 | 9.791 |
| lock band (GHz) | 8.934 to 10.656 | 9.003 to 10.938 |
| range (%) | 17.58 | 19.40 |
| model range (%) | 16.99 | 8.77 at equal power |

range_ratio is 0.906: at equal current, single-phase injection locks over a wider band than
three-phase injection on this circuit, and the stretch row is missed. The model (see Model),
with the whole injection on n1 at the square root of three times the three-phase ratio (equal
power), gives a ratio of 1.94. It is within 4% of the transistors' three-phase range, but it
puts the single-phase range below the transistors' instead of above it. In the model the two
stages without injection must hold 1/g of their free-running swing on their own, and how the
transistors' single-phase ring holds its amplitude was not examined.

With `--at baseline=1` the same bench also searches the three-phase band at the nominal drive,
which holds the wired schematic against the extracted core. Its last run (`signoff sim` run
build/sp2) was made on the design before the doubler was resized, where the wired schematic ran
0.26% slow, its band edges sat 113 MHz (low) and 75 MHz (high) lower than the extracted core's,
and its range was 0.5 point wider.

## Blocks

| Block | File | Ports |
|---|---|---|
| ring | cells/ring.spice | n1 n2 n3 vb vtail vss |
| doubler | cells/doubler.spice | inp inn out vb vtail vdd vss |
| trim_bank | cells/trim_bank.spice | t th1 th2 th3 th4 th5 th6 th7 vmid vss |
| trim_decoder | cells/trim_decoder.spice, layout/trim_decoder.py | b0 b1 b2 th1 th2 th3 th4 th5 th6 th7 vdd vss |
| bias | cells/bias.spice, layout/bias.py | vdd vss vb_dbl vtail_ring vtail_dbl vb_tail vmid pd |
| vmid_buffer | cells/vmid_buffer.spice (inside bias, drawn in layout/bias.py) | vdd vss pd vmid |
| cml_buffer | cells/cml_buffer.spice, layout/cml_buffer.py | in outp outn vb_tail vdd vss |
| ilitra_core | cells/ilitra_core.spice, layout/ilitra_core.py | ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 n3 th1 th2 th3 th4 th5 th6 th7 vb_dbl vtail_ring vtail_dbl vmid vdd vss |
| ilitra | cells/ilitra.spice, layout/ilitra.py | ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n trim0 trim1 trim2 pd clk0_p clk0_n clk120_p clk120_n clk240_p clk240_n n1 n2 n3 vdd vss |
| inductor_q10 | models/inductor_q10.spice | a b |

Four port lists differ from the architecture. The ring's gates are biased at vdd, so the ring's
vb pin is tied to vdd in ilitra_core and the bias block has no vb_ring output. The doubler's
cascode gate is tied to vdd, so there is no vcas pin. The trim bank needs no vdd pin. Each
buffer's servo biases its own pair gates, so the buffer has no vb_buf pin and the bias block
no buffer gate stack.

## IP ports

| Pin | Direction | Description |
|---|---|---|
| ref0_p/n, ref120_p/n, ref240_p/n | input | 4.85 to 5.15 GHz differential reference, 0.9 V common mode; ref120 lags ref0 by 120 degrees, ref240 by 240 |
| trim0, trim1, trim2 | input | static trim code k = 4 trim2 + 2 trim1 + trim0, which switches in units 1 to k of each bank; a higher code lowers the frequency by about 1.85% a step |
| pd | input | power-down, CMOS level, active high; asserted, every current of the IP is off and the clocks rise to vdd |
| clk0_p/n, clk120_p/n, clk240_p/n | output | 9.7 to 10.3 GHz CML clocks; clk120 lags clk0 by 120 degrees, clk240 by 240 |
| n1, n2, n3 | tank | one inductor_q10 (1.3 nH, Q = 10 at 10 GHz) from each to vdd, outside the macro |
| vdd, vss | supply | 1.08 to 1.32 V |

## Testbenches

Every bench feeds the reference through 50 ohm as sinusoids of amp a side (250 mV, set once in
benches/reference.inc and changed only by a row's `at`), supplies vdd
through 0.5 ohm, drives the trim bits through 1 kohm and loads each clock pin with the
serializer input it drives (an sg13_lv NMOS gate of 4 um / 0.13 um). The IP is the drawn
macro, simulated as extracted (see Layout), and benches/ilitra_bench.inc, the common circuit,
hangs the three tank inductors on its tank pins. Only single_phase builds the IP from schematic
cells, with the core's extracted wiring added to them. The block benches (bias, doubler_block,
buffer_block, buffer_loop, vmid_loop) and the model's block runs use schematic blocks, which
carry no wire loads since they were drawn.

A bench that needs trim runs the search of benches/trim_search.inc first. Each step is a
free-running run of 3.5 ns, seeded by a reference burst that decays with a 0.5 ns time
constant, and ilitra/trim.py measures its frequency over the last 1.5 ns and names the next
code. The trim bench itself runs 4 ns and measures over the last 2 ns. Trim bench runs compared
the run lengths: 6 ns runs with the 0.5 ns burst against 10 ns runs with a 1 ns burst (ss,
first circuit's binary bank), 5 ns runs against 6 ns runs (ss, extracted core), and 4 ns runs
with a 2 ns window against the 5 ns runs with a 3 ns window of a CI run (tt, ss and ff,
extracted core). None moved any code's frequency by more than 0.06%, against steps of 1.8%. On
the trim bench's runs of a later CI run, the window from 2 to 3.5 ns gave every code's
frequency within 0.03% of the window from 2 to 4 ns. The search runs code 2 first, between the
codes that ss and tt take, because the mismatch runs are all at ss. Each code lowers the
frequency by about 1.8% at every corner, so that run predicts the code, and the search then
runs the two codes around the prediction, walking on a code at a time while they do not
straddle f_trim (9.85 GHz, in ilitra/trim.py). It keeps the nearer of the two, after two runs
at tt and ss and three at ff, where the successive approximation took four or five.

| Bench | Form | Figures |
|---|---|---|
| lock | deck benches/lock.sp, post ilitra/post.py | locked, phase_error_deg, power_mw, swing_mv, f_out_ghz, drift_deg, duty_pct, trim_code_chosen, f_free_ghz, residual_pct, the branch currents i_total_ma, i_bias_ma, i_vmid_ma, i_buf0_ma, i_buf120_ma, i_buf240_ma, i_core_ma, and while locked spur_dbc and even_odd_ps with each clock's own (spur_clk0_dbc, even_odd_clk0_ps and so on) |
| core (signoff/ilitra_core.toml) | deck benches/core.sp, post ilitra/post.py | locked, phase_error_deg, f_free_ghz, trim_code_chosen, residual_pct, vdg_max_v, vds_max_v, off_drain_min_v, off_drain_max_v |
| lockrange | command ilitra/lockrange.py | f_low_ghz, f_high_ghz, range_pct, trim_code_chosen, f_free_ghz, residual_pct, and the model's (see Model): model_range_pct, model_error_pct, model_f_low_ghz, model_f_high_ghz, model_hard_range_pct, injection_ratio, q_loaded, f0_tank_ghz, excess_deg, gain_margin, i_inj_ma, i_osc_ma and the stage block's figures |
| noise | command ilitra/noise.py | excess_db, pn_out_dbc, pn_free_dbc, pn_free_thermal_dbc, pn_reference_dbc, pn_doubler_dbc, noise_factor, q_phase_slope, flicker_corner_mhz, lock_half_ghz, excess_thermal_db, excess_least_band_db (see Phase-noise estimate) |
| startup | deck benches/startup.sp, post | t_start_ns, t_settle_ns |
| relock | deck benches/relock.sp, post | t_settle_ns |
| trim | deck benches/trim.sp, post | span_pct, step_pct, monotonic, switched_pct, f_code0_ghz to f_code7_ghz, vmid_code0_v, vmid_code7_v, vmid_spread_mv |
| bias | deck benches/bias.sp | iref_ua and the bias voltages |
| powerdown | deck benches/powerdown.sp, post | pd_ramp_locked, i_pd_ua, i_run_ma, t_wake_ns, t_pulse_wake_ns, and t_wake_settle_ns where the run is long enough |
| vmid_loop | command ilitra/vmid_loop.py | pm_deg, ugf_mhz, loop_gain_db and gm_db of the vmid loop, at code 0 and at code 7 (row vmid_phase_margin) |
| buffer_loop | command ilitra/buffer_loop.py | pm_deg, ugf_mhz, loop_gain_db and gm_db of one buffer's duty-cycle servo, out_mv, idd_ua (row buffer_phase_margin) |
| doubler_block | deck benches/doubler_block.sp | i2f_ma, idc_ma, vstress_max_v, pair_ds_min, tail_vdsat, cout_ff and the device voltages (rows injection, doubler_stress) |
| single_phase | command ilitra/single_phase.py | range_ratio, i2f_single_ma, i2f_sum_ma, drive_single_v, drive_multi_v, idc_single_ma, idc_multi_ma, trim_code_chosen, f_free_ghz, f_free_single_ghz, f_low_multi_ghz, f_high_multi_ghz, f_low_single_ghz, f_high_single_ghz, range_multi_pct, range_single_pct, model_injection_ratio, model_range_multi_pct, model_range_single_current_pct, model_range_single_power_pct, model_ratio_equal_current, model_ratio_equal_power; with `--at baseline=1` also f_low_nominal_ghz, f_high_nominal_ghz, range_nominal_pct |
| buffer_block | deck | block figures, run by hand; no row uses it |

residual_pct is the chosen code's free-running frequency against f_trim, (f_free / f_trim - 1)
x 100. In the trim bench, monotonic is 1 when every code runs below the one before it, and
switched_pct is the node capacitance that the bank adds from code 0 to code 7, taken from the
frequencies as ((f_code0 / f_code7)^2 - 1) x 100. It includes the part of each step that the
tank's loss takes back, so it measures the bank as the ring sees it. vmid is averaged over each
code's run, and vmid_spread_mv is its range over the eight codes.

The lock criterion is a swing of at least 300 mV peak-to-peak differential on each clock, an
output frequency within 1e-4 of twice fin, less than 2 degrees of drift against the doubled
reference between the two halves of the 6 ns window that follows 7 ns of settling (10 ns in
the edge runs of lockrange and single_phase), and clk120 lagging clk0 by 120 ± 60 degrees. The
adjacent-phase error is averaged over whole reference periods. The lock bench's window moved
from 10 to 7 ns after 16 ns runs at tt, ss and ff and every fin of the rows (`signoff sim`,
saved from 0 ns) gave the same lock and adjacent-phase errors within 0.007 degrees for either
window. The edge runs keep 10 ns, because with 7 or 8 ns the same comparison flipped the lock
decision at one or two points near the band edges at tt, ss and ff. Start-up is timed from vdd reaching 90% in a 41 ns run to the time after
which every clock swings at least 300 mV in the right order and the clk0 phase against the
doubled reference stays within 45 degrees of its final value, taken over the last 20 reference
periods. A run whose phase still drifts by more than 2 degrees across those periods gives no
figure, and neither a cycle slip nor a free-running ring passes. The startup bench also prints
t_settle_ns, the same run's 2 degree settling from power-up, as information. Settling after a
reference phase step (relock) is the last time after the step at which the clk0 phase,
averaged over one reference period, lies more than 2 degrees from its final value. Its run
ends 8 ns after the step, which gave the same figures at every corner and fin as the 16 ns of
the previous CI run, cut short from its stored waveforms.

### Planted faults

signoff/ilitra.toml plants three circuit faults ([[fault]] entries). signoff applies each patch
in tests/faults to a copy of the project, draws and extracts the core and the macro again where
the patch changes them, and runs the named row alone at each of its corners. The fault is caught when that row fails
on the copy. Every patch opens with a note that it is a deliberate test bug. The faults check
of the clean-clone CI run caught all three. The figures with each patch come from `signoff sim`
runs on patched copies, the injection order and decoder ones made on the design before the
doubler was resized and the doubler tail ones on the present design, and the figures without
from the CI run.

| Fault | Patch | Row | With the patch | Without |
|---|---|---|---|---|
| Doubler B on n2 takes ref240 and doubler C on n3 takes ref120, in the schematic and the layout's labels alike | injection_order.patch | function_tt | locked 0 at tt | locked 1 at tt |
| Doubler tail reference diode xnt2 drawn in three 10 um fingers instead of one, so the tails mirror a third of their current | doubler_tail_third.patch | injection | 0.40, 0.26, 0.62 mA at tt, ss, ff | 0.99, 0.71, 1.22 mA at tt, ss, ff |
| The decoder's th1 and th7 outputs wired to each other's bank lines, in the schematic and the macro's drawing alike, so code 1 switches in unit 7 | decoder_line_swap.patch | trim_step | 2.41, 2.40, 2.27% at tt, ss, ff | 1.83, 1.85, 1.83% at tt, ss, ff |

With the injection in the reverse sequence the ring keeps its own order (clk120 lags clk0 by
117 degrees) and is pulled to 9.906 GHz without locking, with 96 degrees of drift across the
window. The lock bench gives locked 0 for a ring that runs off twice fin or drifts, and would
give it too for one forced into the reverse sequence, because clk120 must lag clk0 by 120 ± 60
degrees. LVS
(signoff/ilitra_core.toml) still matches with the patch, because the layout's labels carry the
same slip as the schematic.

The doubler tail fault was caught until now by phase_error, which reran nine lock runs. It is
now caught by the injection row, a doubler block run of a few seconds at each corner, which
holds the 2f current that the ss band needs at 175 mV. The same doubler block run gives the
model its injection current, so the fault moves the model's I_inj with it (0.40 against 0.99 mA
at tt, `signoff sim` runs of the doubler block on a patched copy). At ff the slipped tail still
gives 0.62 mA, above the row, so the fault is caught at tt and ss.

The gates of th k and th 8-k take the same complements, as a nand and a nor (or an oai21 and an
aoi21), so exchanging the two outputs of such a pair is an easy slip. Four exchanges were tried
in the trim bench at tt, one run each on a patched copy. The pair th1 and th7 gives the largest
step.

| Lines exchanged | Gates | trim_step at tt (%) |
|---|---|---|
| none | | 1.85 |
| th1 and th7 | nand3 and nor3 | 2.41 |
| th2 and th6 | nand2 and nor2 | 2.24 |
| th3 and th5 | oai21 and aoi21 | 2.05 |
| th3 and th4 | oai21 and inverter | 1.97 |

## Model

ilitra/model.py computes the lock band and the adjacent-phase error of the three-stage ring
from the equations of "Silicon-Based Terahertz Signal Generation with Multi-Phase Sub-Harmonic
Injection Locking Technique" (T. Chi, Georgia Institute of Technology, 2016), Chapter 2. Each
stage turns the phase of the node before it by pi + beta + arg Z(w) + arg(1 + r e^(j psi)),
with Z the tank impedance of eq. (2), beta the stage's excess phase and r = I_inj / I_osc. The
ring locks at w where a stable set of node phases closes the loop. With equal stages this is
eqs. (7) to (11), and with two injections at zero it is the single-phase band of eq. (12).
Tank, injection and excess-phase mismatch of any stage give the adjacent-phase error.

The thesis holds the drain current at I_osc whatever the gate swing. The ring's stages limit
softly: the drain current follows the gate swing as h(a), with a the swing against its
free-running value and ln h = s ln a + c (ln a)^2 (drive_exponent s, drive_curvature c). Each
node therefore swings |Z(w)|/|Z(w_free)| h(a) |1 + r/h(a) e^(j psi)| times its free-running
swing, and the injection turns it with the ratio r/h(a), so the swings and phases are settled
round the ring together. Above the free-running frequency the swing falls, and the band's high
edge is set by amplitude before phase: the model also requires every node to keep 1/g of its
free-running swing, where g (gain_margin) is measured as the swing below which a small tone at
the free-running frequency grows again. s = c = 0 and an infinite g give the thesis'
equations.

The lockrange bench takes the parameters at each corner from block runs of the extracted core
at the trim code it chose. The stage block (benches/stage_block.sp) drives g1 from a replica of
n3 at the free-running swing and frequency and measures n1. With the replica held at vdd it
opens the ring, and an ac run of n1 gives the small-signal tank (q_small_signal). The block
gives:
- the stage's large-signal turn at 0.92 to 1.08 times the free-running frequency, fitted by
  eq. (2) for the tank's resonance, loaded Q and beta;
- the node's move under injection at four phases a quarter turn apart, whose mean over the
  idle swing is r;
- the gain of a 5% probe tone at the free-running frequency riding on a lock tone at 1.06 times
  it, at the full and at 0.8 of the free-running swing, which gives g;
- the stage's large-signal gain at 0.7, 1.3 and 1.7 of the free-running swing, which gives s and
  c by a least-squares fit through the free-running point.

The stage runs take the same largest time step as the IP's runs, 2 ps. With 1 ps the stage
turned 0.6 degrees further at tt, and the model's ranges came out about 3 points closer to
the transistors'. The doubler block, biased by the bias block, gives I_inj at the node's swing,
and I_osc = I_inj / r. The doubler and stage blocks run at the bench's own reference drive, the
amp of benches/reference.inc or of the row, so the model follows the drive. lockrange prints
model_range_pct and model_error_pct (row model_agreement), injection_ratio, q_loaded,
gain_margin and the model's band, and model_hard_range_pct, the thesis' band with the same
parameters. The tests in tests/test_model.py hold the model to eqs. (6), (7) to (10) and (12),
to Adler's band for a weak single injection, to hand-calculated phase errors for a tank
mismatch, and to a hand-calculated node swing and high band edge of a softly limiting ring.

| Figure (lockrange, CI run, edges on the extracted macro, parameters from block runs of the extracted core) | tt | ss | ff |
|---|---|---|---|
| loaded Q, tank resonance (GHz) | 3.88, 8.36 | 4.38, 8.49 | 3.55, 8.15 |
| injection ratio, gain margin | 0.395, 1.11 | 0.351, 1.00 | 0.428, 1.18 |
| drive exponent s, drive curvature c | 0.643, -0.254 | 0.692, -0.183 | 0.676, -0.254 |
| I_inj, I_osc (mA) | 0.989, 2.51 | 0.711, 2.02 | 1.223, 2.86 |
| model band (GHz) | 9.182 to 10.984 | 9.338 to 10.627 | 8.973 to 11.288 |
| transistors' band (GHz) | 8.900 to 10.906 | 9.106 to 10.563 | 8.659 to 11.375 |
| model range, and with the thesis' equations alone (%) | 17.87, 43.50 | 12.92, 31.04 | 22.85, past half the frequency |
| model against transistors (%), row model_agreement | -11.8 | -12.8 | -15.7 |

In this run the model is 11.8 to 15.7% narrower than the transistors' band, against 2.5 to 8.4%
in the run before the macro. That band is read before the lock near each edge has settled (see
Results), so these figures are optimistic. The core's block runs now see the rppd bodies'
capacitance on the ring gates (doc/failures.rst, Macro: model parameters from the reduced core),
which raised the loaded Q and lowered the gain margin, while the transistors' band moved by at
most 0.1 GHz. The held bias loop (see Power-down) raised the ff low edge from 8.556 to
8.659 GHz, which brought the ff figure from -19.3 to -15.7%.
The row model_agreement (within 20%) is met, and the model's own target of 10% is missed at
every corner; the miss stands in signoff/pending. At ss and 175 mV (rows lock_low_drive and
lock_high_drive) the model gives 9.493 to 10.445 GHz against the transistors' 9.416 to
10.438 GHz. The thesis' equations alone put the band more than twice as wide at this injection,
and at ff their band does not close. The attempts that brought the model from 15% wide to
within 10% are in doc/failures.rst (Model).

## Phase-noise estimate

The noise bench (ilitra/noise.py) estimates the in-lock phase noise at 1 MHz from .noise runs,
because ngspice has no periodic noise analysis and its devices are silent in transient. Every
noise figure is therefore an estimate. After the trim search and a free-running run of the IP,
it runs .noise on the tank block at the chosen code (the noise current at n1 referred to a test
source there) and on the doubler block (the output noise current into its node). Leeson's
equation gives the free-running noise from the noise factor of the tank's loss, the power in
the three tanks and the phase-slope Q at the free-running frequency. Its 1/f^3 corner is taken
as the flicker corner of the node's whole noise current, as if all of it were upconverted, so
the estimate errs high. The lock passes the reference (-105 dBc/Hz at 1 MHz from 5 GHz, raised
by 6 dB) and the doublers' own noise, and suppresses the free-running noise as a first-order
low-pass whose corner is the model's half lock range. The default solver is kept, because KLU
breaks .noise. A .noise run of two rppd resistors in a divider gave 6.58 nV/rtHz against the
6.56 nV/rtHz of 4kTR, so the kit's poly resistors make noise in .noise.

| Figure (noise, estimate from .noise, free run on the extracted macro, block runs, CI run) | tt | ss | ff |
|---|---|---|---|
| noise factor, phase-slope Q | 8.8, 1.48 | 7.2, 1.52 | 11.4, 1.22 |
| model half lock range (GHz) | 0.901 | 0.643 | 1.156 |
| free-running at 1 MHz, thermal only (dBc/Hz) | -90.5 | -91.6 | -86.8 |
| free-running at 1 MHz, with flicker (dBc/Hz) | -51.3 | -52.9 | -47.0 |
| doublers' own noise in the injection (dBc/Hz) | -160.4 | -159.5 | -159.8 |
| locked output at 1 MHz (dBc/Hz) | -98.68 | -98.57 | -98.50 |
| excess over -98.98 dBc/Hz (dB), row noise | 0.30 | 0.41 | 0.48 |
| excess at a 0.3 GHz half range (dB) | 2.17 | 1.63 | 4.38 |

The last line takes the least tracking bandwidth that the lock rows allow (9.7 to 10.3 GHz at
every corner) in place of the model's, and is printed for information.

## Layout

`ilitra_core` (ring, three doublers and three trim banks) is drawn by layout/ilitra_core.py, a
klayout.db script that places the kit's PCells (nmos, cmim, rppd, ptap1, via_stack) and draws
the wires by hand. Every device size is in the table at the top of the script, copied from the
schematic cells. `make layout` writes build/gds/ilitra_core.gds, and `make extract` writes the
netlist that the benches simulate. The core measures 224 um by 158.4 um.

![ilitra_core](doc/ilitra_core.png)

The three stages are one cell placed side by side, each with its trim bank below and its
doubler above a band of seven top-metal lines. The band holds the three node buses between
vss shields, 4 um apart and all of one length, with the pins n1, n2 and n3 at their right-hand
ends towards the inductors. Each stage joins its bus through one TopMetal1 strip that crosses
the whole band, and so does each ring drain, so every bus crosses the other lines equally. The
ring sits at the left: its three devices are interdigitated in one row on the shared source,
with shorted dummies at the ends and between three sections, and the drain bars and gate lines
move one place at each section so that no node is always the middle one. Each doubler pair is
drawn as ABBA units, three times, with dummies at the ends. Every port is labelled on metal in
the top cell: the references on the coupling capacitors' top plates, the thermometer lines and
biases on Metal3, vss on Metal1 and the nodes on TopMetal2.

signoff/ilitra_core.toml checks the core alone: DRC with the kit's KLayout deck, LVS, the
extraction, a bench and a planted layout fault. Magic writes each finger as a device of its own,
so `make extract` merges the fingers of each device into one multi-finger device, as the
schematic has them (ilitra/fingers.py), which cuts the extracted lock run from about 260 to
about 100 CPU s. The kit's model gives every device an outer fringe capacitance of cfrw/ng, so
Magic's one-finger devices carry more of it than the multi-finger device (4.4 fF more at each
ring drain). On the whole macro the netlist as Magic writes it runs several percent slower than
the merged one, and its ring no longer runs free at the highest trim codes. The merged netlist
is the one both configurations simulate (`extracted` in their [[cell]] entries).

| Check (`signoff run signoff/ilitra_core.toml`, extracted core) | Result |
|---|---|
| DRC, KLayout deck | no violation |
| LVS | match |
| Wiring, whole core | 1198 fF |
| Wiring at n1, n2, n3 | 69.5, 68.7, 68.6 fF |
| Wiring at the ring gates g1, g2, g3 | 18.3, 18.2, 18.0 fF |
| Fault tests/faults/open_stage_strip.patch | caught by LVS |

The wiring at each ring node is about twice the 35 fF that the schematic estimated before the
core was drawn, so the drawn design had 16 fF fixed tank capacitors in place of 27 fF, trim
units 16% larger than the schematic design's, and 1.3 nH tank inductors in place of 1.5 nH
(doc/failures.rst, Layout). The wider doubler cascode then added 11 fF at each node, and the
fixed tank capacitors are now 7.4 fF (doc/failures.rst, Doubler). The core's schematic carries
no wire loads, so it runs far above 10 GHz on its own. Every bench of the IP simulates the
extracted macro (see Macro below), which holds the extracted core, except single_phase, which
adds the core's extracted wiring to copies of the schematic cells (see Results).

The core bench (benches/core.sp) instantiates the core at its top level with the three tanks,
the bias block, 20 pF of supply decoupling, static thermometer lines through 1 kohm and the
buffers' input networks, runs the trim search and a 10 ns lock window, and prints the stress
figures of the ring devices and the off trim switches. Its rows (core_locked, ring_stress at
most 1.5 V) are the configuration's own.

| Figure (core bench, extracted, `signoff run signoff/ilitra_core.toml` in the CI run) | tt | ss | ff |
|---|---|---|---|
| locked at 10 GHz | 1 | 1 | 1 |
| chosen code, free-running (GHz) | 4, 9.765 | 1, 9.933 | 7, 9.799 |
| adjacent-phase error (deg) | 0.26 | 0.37 | 0.20 |
| ring vdg_max_v, vds_max_v (V) | 0.78, 1.26 | 0.81, 1.25 | 0.79, 1.33 |
| off trim switch drains (V) | 0.40 to 0.98 | 0.40 to 1.00 | all on |

### Macro

The whole IP less its tank inductors is drawn as a hard macro by layout/ilitra.py, which reads
the GDS of the drawn core, buffer, bias and decoder and places them with 20 pF of decoupling.
It measures 516 um by 268.51 um. `make lef` writes its abstract with Magic's `lef write`, and
signoff/ilitra_macro.toml checks its DRC, LVS, extraction, LEF and one bench on the macro alone
(its supply current with pd held from power-up), and catches a planted fault that crosses the
clk120 pins (tests/faults/clk120_pins_crossed.patch).

![ilitra](doc/ilitra.png)

The tank pins n1, n2 and n3 are the left ends of the core's node buses, on TopMetal2 at the
macro's left edge, so the pins add no wiring to the ring nodes. The three buffers stand in a
column at the right end of the band, turned so that their inputs face it: n1 reaches the lowest
buffer by 36 um of TopMetal1 down the column's side, n3 the highest by 36 um up, and n2 the
middle one by an equal run along its bus from further back. The clock pairs leave the buffers'
right-hand sides and turn down to the bottom edge, the lowest pair furthest out, so that the six
wires are of one length and each crosses five others. The references leave the coupling
capacitors straight up to the top edge, all of one length. The bias and the decoder sit under
the core: the decoder's seven lines rise on Metal4 onto the banks' Metal3 lines, and the bias
outputs run along a channel of Metal5 tracks between the blocks and the core. vdd and vss run as
TopMetal2 straps across the bottom and top and TopMetal1 straps down the right side, which every
block joins. The decoupling is four 5 pF MIMs, one under the buffer column and three beside the
clock channel.

| Pins (LEF) | Edge | Metal |
|---|---|---|
| n1, n2, n3 | left | TopMetal2 |
| ref0_p/n, ref120_p/n, ref240_p/n | top | TopMetal1 |
| clk0_p/n, clk240_p/n, clk120_p/n, trim0 to trim2, pd | bottom | Metal4 |
| vdd, vss | right (and the straps across the macro) | TopMetal2 |

| Wiring (extracted macro, `make extract`) | n1 | n2 | n3 |
|---|---|---|---|
| whole node (fF) | 75.4 | 74.5 | 74.7 |
| core alone (fF) | 69.5 | 68.7 | 68.6 |
| added by the macro, the buffer's input plate included (fF) | 5.9 | 5.8 | 6.1 |

The schematic buffer carried 3 fF at its input, so the macro adds about 3 fF to each ring node
against the design before it was drawn, within the 5 fF budget, and the fixed tank MIM is
unchanged. The clock wires carry 27.9 to 29.0 fF each, the p wires 0.8 fF more than the n wires
because of the buffer cell's own outputs (doc/failures.rst, Macro).

Each drawn cell is checked alone by its own configuration:

| Cell | Size (um) | Bench and row on the extracted cell |
|---|---|---|
| cml_buffer | 48.0 by 62.2 | buffer_duty: swing at least 300 mV, duty cycle 49 to 51% at 10 GHz from a sine through 100 ohm (open at ff, see signoff/pending) |
| bias | 121.3 by 68.6 | bias: reference current after 1 ns and 10 us supply ramps, at least 50 uA |
| trim_decoder | 57.9 by 27.3 | trim_decoder: wrong lines over the eight codes, none |

The buffer's pair is drawn ABBA with end dummies, its split tails interdigitated, the
degeneration resistor and capacitor centred between the two source columns, and the loads, the
sense pair and its resistors side by side. The bias interdigitates its PMOS mirrors and
cascodes with dummies, draws the beta multiplier's pair interleaved with dummies and its
resistor between two dummy resistors, and holds the vmid buffer in place. The decoder is drawn
in columns, one gate a column, with its lines leaving on Metal4 at its top edge.

## Crossed corners

The locked corners pair slow transistors with low supply, cold and worst-case passives, and fast
ones with the opposite. `make crossings` runs each block's shortest bench once at the crossings
that the specification's ranges also allow, with the extracted core (sweeps/crossings.toml,
logs in build/crossings). It is not part of CI. The last run gave:

| Crossing | bias iref (uA) | doubler 2f current (mA) | buffer swing (mV) | trim span, largest step (%) | vmid spread (mV) | start-up (ns) | lock at 10 GHz, phase error (deg), power (mW), duty (%) | lock band (GHz), model against transistors (%) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, -20 C, res and cap wcs | 75.2 | 0.83 | 564 | 13.40, 1.94 | 5.4 | 3.70 | 1, 0.35, 18.7, 51.3 | 9.175 to 10.75, -4.0 |
| ff, 1.08 V, 85 C, res and cap bcs | 140.0 | 0.94 | 417 | **11.96**, 1.75 | 9.9 | 6.60 | 1, 0.22, 27.1, 50.0 | 8.694 to 11.31, -10.7 |
| ff, 1.32 V, 85 C, res and cap wcs | 112.6 | 1.10 | 523 | 14.44, **2.08** | 7.3 | 1.68 | 1, 0.22, 28.9, 50.2 | 8.659 to 11.09, -0.3 |
| ss, 1.08 V, -20 C, res and cap bcs | 90.9 | 0.77 | 446 | **10.93**, 1.58 | 9.2 | 6.19 | 1, 0.31, 17.9, 50.4 | 9.141 to 10.72, -3.7 |

Every block works at every crossing, the IP locks at 10 GHz with its start-up within 10 ns, and
its lock band covers 9.7 to 10.3 GHz with at least 0.4 GHz to spare at each edge. Against these
bands, whose edges come from the same 16 ns runs (see Results), the model is within 11% of the
transistors' range. The trim bank misses trim_step with fast transistors and slow passives, and
trim_span with slow transistors and fast passives and, since the doubler was resized, by 0.04
points with fast transistors at low supply. Seven steps of at most 2% and a span of at least 12%
hold the switched fraction within a ratio of 1.17, while these crossings spread it from 24.4% to
33.5%, a ratio of 1.37. The MIM corner enters because each off unit's switch and drain wiring
(22 fF) do not follow the MIM, and the transistor corner because the ring runs above tank
resonance by a share set by the node's loss. At the locked corners the two cancel, at these
crossings they add. Three attempts (a larger fixed MIM with smaller tanks, narrower switches,
and a moderate fixed MIM with a flatter unit profile) are recorded in doc/failures.rst. None
closes either crossing, and the best (ratio 1.32) stopped the ring at ss. The cases stand in
signoff/pending. The figures above are from the `make crossings` run on the design before the
buffers' servo and the pd arming device (build/crossings, extracted core, schematic periphery),
which was not run again on this design.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. Its configuration is
signoff/ilitra.toml, which includes the specification's rows and corners from
signoff/ilitra.limits.toml. Each drawn cell has a configuration of kind analog that checks it
alone: DRC with the kit's KLayout deck, LVS, extraction and one bench. They are
signoff/ilitra_core.toml (the core bench and a layout fault), signoff/cml_buffer.toml (swing and
duty cycle at 10 GHz), signoff/bias.toml (reference current after both supply ramps),
signoff/trim_decoder.toml (wrong lines over the eight codes) and signoff/ilitra_macro.toml (the
macro's supply current with pd asserted, its LEF and a layout fault). Every figure that is not met
yet, and every part of the specification that is not built yet, stands in signoff/pending with
its reason.

## Set-up and use

On a fresh machine of this kind (ngspice 45, KLayout with its Python module in $PYTHON_EXE,
Magic, Netgen, signoff and the IHP SG13G2 kit installed), the main job and the tests are:

```
make lock     # installs the Python packages, draws and extracts the macro, then runs the lock bench at typical
make test     # installs the Python packages, then runs the tests of the measurement code
```

`make layout` draws the core, the buffer, the bias and the decoder, and then the macro that
places them, in build/gds. `make extract` extracts the core and the macro and merges their
fingers, both of which `make lock` does first, and `make lef` writes the macro's abstract,
build/lef/ilitra.lef. `make signoff` runs the whole sign-off (the configurations of the drawn
cells, then the IP's), `make datasheet` writes doc/datasheet.rst and its plots from the last
sign-off run, `make crossings` runs the crossed corners, and `bash .ci/run` runs what CI runs.

## CPU

The budget for the whole of `bash .ci/run` is 150 CPU minutes. The clean-clone run of commit
b1a0df2, with nothing else running on this machine's 8 cores, took 118.1 CPU minutes and 1508 s
of wall time, of which 1255 s went to the spec check of signoff/ilitra.toml. The clean-clone run
of commit 3d5d456, on the same design, took 253.1 CPU minutes and 3468 s, with each bench 1.8 to
2.4 times as long. CPU figures swing by 1.5 times between machines of one kind, so 118.1 minutes
leaves no room, and the budget is counted as unmet in signoff/pending. At the slower figure a
run on 2 cores would pass the 120 minutes after which a CI run does not land. A simulated
nanosecond of the extracted macro cost about 5.5 CPU s at the 2 ps step that the ring's edges
need in the 3d5d456 run, and the solver options tried do not change that (doc/failures.rst,
Macro: CPU over budget). Each bench run's time below is the span of the file times in its folder
in the b1a0df2 run, with up to eight runs sharing the machine.

| Bench | Runs in a whole sign-off | Transient a run | Time a run | In all |
|---|---|---|---|---|
| lock | 9 at the corners, 40 mismatch samples | two or three 3.5 ns trim runs, 13 ns | 36 to 47 s | 34.9 min |
| lockrange | 4 (3 corners, ss at 175 mV) | trim runs, thirteen 16 ns edge runs, a 4 ns free run, 17 stage block runs, doubler block | 429 to 470 s | 30.4 min |
| single_phase | 1 | eighteen doubler block runs, trim runs, two edge searches, stage block runs | 720 s | 12.0 min |
| powerdown | 3 | trim runs, 107 ns | 185 to 191 s | 9.4 min |
| relock | 6 | trim runs, 20 ns | 57 to 61 s | 5.9 min |
| noise | 3 | trim runs, a 4 ns free run, .noise, block runs | 111 s | 5.6 min |
| startup | 3 | trim runs, 41 ns | 93 to 95 s | 4.7 min |
| trim | 3 | eight 4 ns runs | 63 to 67 s | 3.2 min |
| doubler_block | 4 | two 5 ns runs and an ac point | 9 to 10 s | 0.6 min |
| bias | 6 | up to 32 us, bias block alone | 2 s | 0.2 min |
| buffer_loop | 3 | an operating point and an ac sweep | 1 s | 0.0 min |
| vmid_loop | 6 | two ac sweeps | 0 to 1 s | 0.1 min |

In the b1a0df2 run the tests, the drawings, the extractions and the configurations of the drawn
cells (DRC, LVS, extraction and their benches, the macro's LEF and its fault) took about 2
minutes of wall time together, and the faults check of signoff/ilitra.toml 130 s. The extracted
macro first took 219 CPU s for a lock run at tt against 100 s with the schematic periphery. Most
of that came from Magic's rppd bodies, each a net of its own tied off through 1e15 ohm, and with
their capacitance moved to vss the run took 123 to 149 s (doc/failures.rst, Macro: extracted
macro twice as slow). `.options klu` in the IP's decks gave the same figures and 5% less time on
one pair of runs and is not used.
