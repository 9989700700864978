# Ilitra

Ilitra is a 10 GHz three-phase injection-locked LC ring oscillator on IHP SG13G2, for the
transmit clock of an optical-link transceiver. A three-phase 5 GHz reference from the host PLL
drives three push-push doublers, and their 10 GHz drain currents lock a three-stage LC ring at
0, 120 and 240 degrees. Three CML buffers deliver the phases to the serializer. A 3-bit
trim code trims the free-running frequency once per corner: a static decoder turns it into
seven thermometer lines, which switch seven capacitor units at each ring node. A self-biased
cascode reference sets every tail current from the one 1.2 V supply.

```
 ref0 ±   ──► doubler A ──► n1 ──► cml_buffer ──► clk0 ±
 ref120 ± ──► doubler B ──► n2 ──► cml_buffer ──► clk240 ±
 ref240 ± ──► doubler C ──► n3 ──► cml_buffer ──► clk120 ±
             ring: n3 ─► g1, n1 ─► g2, n2 ─► g3, one shared tail
             trim0..2 ──► trim_decoder ──► th1..th7 ──► trim_bank at n1, n2, n3
             inductor_q10 (1.3 nH, Q = 10) from vdd to n1, n2, n3, outside the drawn core
             bias ──► tail and gate bias voltages, vmid
```

Doubling reverses the phase order. The ring node n2 lags n1 by 240 degrees and n3 lags it by
120 degrees, so ref120 injects n2 and ref240 injects n3, and clk120 is taken from n3.

## Results

Every figure below comes from the schematic, before the core was drawn and before the
decoded trim bank, from one
`signoff sim signoff/ilitra.toml BENCH --corner C` run of each bench on this design. Corners are
tt (1.2 V, 27 C), ss (1.08 V, -20 C, res and cap wcs) and ff (1.32 V, 85 C, res and cap bcs).
`bash .ci/run` repeats every run in one `signoff run`, which gave the same figures on a clean
clone of this design and leaves its table in build/signoff/ilitra/spec/table.md. Its last line
is SIGNOFF OPEN: the rows below that are missed or not built stand in signoff/pending.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, function: locked at 10.0 GHz | 1 | 1 | 1 | 1 | met |
| phase_error at 9.7, 10.0, 10.3 GHz (deg) | at most 2 | 0.0009 | 0.016 | 0.0001 | met |
| yield_lock, 20 samples at 9.75 and 10.25 GHz | 1 | | 1 in all 40 | | met |
| yield_phase, 20 samples at 9.75 and 10.25 GHz (deg) | at most 3 | | 2.07 | | met |
| lock_low (GHz) | at most 9.7 | 9.4375 | 9.5125 | 9.5875 | met |
| lock_high (GHz) | at least 10.3 | 10.6 | 10.45 | 10.975 | met |
| startup (ns) | at most 10 | 5.9 | not in lock by 21 ns | 4.5 | missed at ss, pending |
| relock, worst of 9.7 and 10.3 GHz (ns) | at most 20 | 1.9 | 8.3 | 1.5 | met |
| bias_startup, 1 ns and 10 us ramps (uA) | at least 50 | 97.8 | 70.5 | 144.9 | met |
| power at 10.0 GHz (mW) | at most 45 (tt) | 26.5 | 17.7 | 40.4 | met |
| trim_span (%) | at least 12 | 13.22 | 12.84 | 12.95 | met |
| trim_step (%) | at most 2 | 1.90 | 1.86 | 1.88 | met |
| model_agreement | within 20% | | | | model not built, pending |
| noise | within 1 dB | | | | bench not built, pending |
| stretch_range, lock range at tt (%) | at least 10 | 11.60 | | | met (stretch) |
| stretch_single_phase, range ratio at tt | at least 1.3 | 1.59 | | | see below (stretch) |

The single-phase comparison is not at equal total injection current. One doubler saturates
near 0.9 mA of 2f current at 0.5 V per side, while the three together give 1.76 mA at the
nominal drive, so the single-phase run uses 0.90 mA against 1.76 mA (bench single_phase,
figures i2f_single_ma and i2f_sum_ma). Its range ratio of 1.59 is therefore no measure of the
stretch row's claim.

The power, lock-range, start-up and trim rows, and the figures of the decoded trim bank below,
come from single `signoff sim` runs of the lock (10.0 GHz), lockrange, startup and trim benches
on the decoded bank. The other rows are from the first circuit's binary bank and are redone at
the next whole run.

| Trim bench (schematic) | tt | ss | ff |
|---|---|---|---|
| f_code0 to f_code7 (GHz) | 10.673, 10.474, 10.277, 10.083, 9.893, 9.708, 9.526, 9.349 | 10.084, 9.898, 9.716, 9.539, 9.366, 9.196, 9.030, 8.868 | 11.511, 11.304, 11.101, 10.897, 10.696, 10.499, 10.303, 10.111 |
| Steps (%) | 1.88 to 1.90 | 1.82 to 1.86 | 1.81 to 1.88 |
| monotonic | 1 | 1 | 1 |
| switched_pct | 30.3 | 29.3 | 29.6 |
| vmid at code 0 and 7 (V), spread (mV) | 0.595, 0.573, 21 | 0.536, 0.517, 19 | 0.652, 0.629, 23 |
| Chosen code, free-running (GHz), residual (%) | 4, 9.893, +0.44 | 1, 9.898, +0.49 | 7, 10.111, +2.65 |

The bank is centred so that ss, whose lock band is the narrowest, sits one code above code 0.
At a fixed code the free-running frequency still spreads 14.2% from ss to ff, more than the
bank's span, so ff takes the larger residual. The capacitor corners give about half of it:
with typical capacitors at both corners the spread at code 0 is 7.7%. The mid-rail divider
(82 ohm a side) adds 8.8 mW at tt.

Other figures from the first circuit's runs: the clocks swing 421 to 698 mV peak-to-peak
differential while locked. The largest ring drain-gate voltage is 0.78 V and
drain-source voltage 1.29 V (lock, ff, 9.7 GHz). The bias reference reaches 50 uA 2.6 to
4.4 ns after a 1 ns supply ramp.

## Blocks

| Block | File | Ports |
|---|---|---|
| ring | cells/ring.spice | n1 n2 n3 vb vtail vss |
| doubler | cells/doubler.spice | inp inn out vb vtail vdd vss |
| trim_bank | cells/trim_bank.spice | t th1 th2 th3 th4 th5 th6 th7 vmid vss |
| trim_decoder | cells/trim_decoder.spice | b0 b1 b2 th1 th2 th3 th4 th5 th6 th7 vdd vss |
| bias | cells/bias.spice | vdd vss vb_dbl vtail_ring vtail_dbl vb_buf vb_tail vmid |
| cml_buffer | cells/cml_buffer.spice | in outp outn vb_buf vb_tail vdd vss |
| ilitra_core | cells/ilitra_core.spice, layout/ilitra_core.py | ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 n3 th1 th2 th3 th4 th5 th6 th7 vb_dbl vtail_ring vtail_dbl vmid vdd vss |
| ilitra | cells/ilitra.spice | ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n trim0 trim1 trim2 clk0_p clk0_n clk120_p clk120_n clk240_p clk240_n vdd vss |
| inductor_q10 | models/inductor_q10.spice | a b |

Three port lists differ from the architecture. The ring's gates are biased at vdd, so the ring's
vb pin is tied to vdd in ilitra_core and the bias block has no vb_ring output. The doubler's
cascode gate is tied to vdd, so there is no vcas pin. The trim bank needs no vdd pin.

## IP ports

| Pin | Direction | Description |
|---|---|---|
| ref0_p/n, ref120_p/n, ref240_p/n | input | 4.85 to 5.15 GHz differential reference, 0.9 V common mode; ref120 lags ref0 by 120 degrees, ref240 by 240 |
| trim0, trim1, trim2 | input | static trim code k = 4 trim2 + 2 trim1 + trim0, which switches in units 1 to k of each bank; a higher code lowers the frequency by about 1.85% a step |
| clk0_p/n, clk120_p/n, clk240_p/n | output | 9.7 to 10.3 GHz CML clocks; clk120 lags clk0 by 120 degrees, clk240 by 240 |
| vdd, vss | supply | 1.08 to 1.32 V |

## Testbenches

Every bench feeds the reference through 50 ohm as 250 mV-per-side sinusoids, supplies vdd
through 0.5 ohm, drives the trim bits through 1 kohm and loads each clock pin with the
serializer input it drives (an sg13_lv NMOS gate of 4 um / 0.13 um). The drawn core is
simulated as extracted (see Layout), and the other schematics carry cparasitic wire loads of
20 fF at each clock output and a few fF inside the buffers. The common circuit is
benches/ilitra_bench.inc.

A bench that needs trim runs the search of benches/trim_search.inc first. Each step is a
free-running run of 5 ns, seeded by a reference burst that decays with a 0.5 ns time constant,
and ilitra/trim.py measures its frequency over the last 3 ns and names the next code. At ss
these runs gave every code's frequency within 0.1% of 10 ns runs with a 1 ns burst, against
steps of 1.8%. The search is a successive
approximation over the three bits that ends by keeping the nearer of the two codes around
f_trim (9.85 GHz, in ilitra/trim.py).

| Bench | Form | Figures |
|---|---|---|
| lock | deck benches/lock.sp, post ilitra/post.py | locked, phase_error_deg, power_mw, swing_mv, f_out_ghz, drift_deg, trim_code_chosen, f_free_ghz, residual_pct |
| core (signoff/ilitra_core.toml) | deck benches/core.sp, post ilitra/post.py | locked, phase_error_deg, f_free_ghz, trim_code_chosen, residual_pct, vdg_max_v, vds_max_v, off_drain_min_v, off_drain_max_v |
| lockrange | command ilitra/lockrange.py | f_low_ghz, f_high_ghz, range_pct, trim_code_chosen, f_free_ghz, residual_pct |
| startup | deck benches/startup.sp, post | t_start_ns, t_settle_ns |
| relock | deck benches/relock.sp, post | t_settle_ns |
| trim | deck benches/trim.sp, post | span_pct, step_pct, monotonic, switched_pct, f_code0_ghz to f_code7_ghz, vmid_code0_v, vmid_code7_v, vmid_spread_mv |
| bias | deck benches/bias.sp | iref_ua and the bias voltages |
| single_phase | command ilitra/single_phase.py | range_ratio, i2f_single_ma, i2f_sum_ma, range_multi_pct, range_single_pct |
| doubler_block, buffer_block | decks | block figures, run by hand; no row uses them |

residual_pct is the chosen code's free-running frequency against f_trim, (f_free / f_trim - 1)
x 100. In the trim bench, monotonic is 1 when every code runs below the one before it, and
switched_pct is the node capacitance that the bank adds from code 0 to code 7, taken from the
frequencies as ((f_code0 / f_code7)^2 - 1) x 100. It includes the part of each step that the
tank's loss takes back, so it measures the bank as the ring sees it. vmid is averaged over each
code's run, and vmid_spread_mv is its range over the eight codes.

The lock criterion is a swing of at least 300 mV peak-to-peak differential on each clock, an
output frequency within 1e-4 of twice fin, less than 2 degrees of drift against the doubled
reference between the two halves of the 6 ns window that follows 10 ns of settling, and
clk120 lagging clk0 by 120 ± 60 degrees. The adjacent-phase error is averaged over whole
reference periods. Start-up is timed from vdd reaching 90% in a 41 ns run to the time after
which every clock swings at least 300 mV in the right order and the clk0 phase against the
doubled reference stays within 45 degrees of its final value, taken over the last 20 reference
periods. A run whose phase still drifts by more than 2 degrees across those periods gives no
figure, and neither a cycle slip nor a free-running ring passes. The startup bench also prints
t_settle_ns, the same run's 2 degree settling from power-up, as information. Settling after a
reference phase step (relock) is the last time after the step at which the clk0 phase,
averaged over one reference period, lies more than 2 degrees from its final value.

## Layout

`ilitra_core` (ring, three doublers and three trim banks) is drawn by layout/ilitra_core.py, a
klayout.db script that places the kit's PCells (nmos, cmim, rppd, ptap1, via_stack) and draws
the wires by hand. Every device size is in the table at the top of the script, copied from the
schematic cells. `make layout` writes build/gds/ilitra_core.gds, and `make extract` writes the
netlist that the benches simulate. The core measures 224 um by 152 um.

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
extraction, a bench and a planted layout fault. Magic writes each finger as a device of its
own, so `make extract` merges the fingers of each device into one multi-finger device, as the
schematic has them (ilitra/fingers.py), which cuts the extracted lock run from about 260 to
about 100 CPU s. The kit's model gives every device an outer fringe capacitance of cfrw/ng, so
Magic's one-finger devices carry more of it than the multi-finger device (4.4 fF more at each
ring drain, 2.6% in frequency). The merged netlist is the one both configurations simulate
(`extracted` in their [[cell]] entries).

| Check (`signoff run signoff/ilitra_core.toml`, extracted core) | Result |
|---|---|
| DRC, KLayout deck | no violation |
| LVS | match |
| Wiring, whole core | 1060 fF |
| Wiring at n1, n2, n3 | 67.6, 66.8, 66.7 fF |
| Wiring at the ring gates g1, g2, g3 | 18.2, 18.2, 18.0 fF |
| Fault tests/faults/open_stage_strip.patch | caught by LVS |

The wiring at each ring node is about twice the 35 fF that the schematic estimated before the
core was drawn, so the drawn design has 16 fF fixed tank capacitors in place of 27 fF, trim
units 16% larger than the schematic design's, and 1.3 nH tank inductors in place of 1.5 nH
(doc/failures.rst, Layout). The core's schematic carries no wire loads, so it runs far above
10 GHz on its own: every bench of the IP simulates the extracted core.

The core bench (benches/core.sp) instantiates the core at its top level with the three tanks,
the bias block, 20 pF of supply decoupling, static thermometer lines through 1 kohm and the
buffers' input networks, runs the trim search and a 10 ns lock window, and prints the stress
figures of the ring devices and the off trim switches. Its rows (core_locked, ring_stress at
most 1.5 V) are the configuration's own.

| Figure (core bench, extracted, `signoff run signoff/ilitra_core.toml`) | tt | ss | ff |
|---|---|---|---|
| locked at 10 GHz | 1 | 1 | 1 |
| chosen code, free-running (GHz) | 3, 9.923 | 1, 9.882 | 7, 9.802 |
| adjacent-phase error (deg) | 0.29 | 0.35 | 0.21 |
| ring vdg_max_v, vds_max_v (V) | 0.82, 1.29 | 0.78, 1.22 | 0.76, 1.30 |
| off trim switch drains (V) | 0.29 to 0.88 | 0.24 to 0.81 | all on |

## Crossed corners

The locked corners pair slow transistors with low supply, cold and worst-case passives, and fast
ones with the opposite. `make crossings` runs each block's shortest bench once at the crossings
that the specification's ranges also allow, with the extracted core (sweeps/crossings.toml,
logs in build/crossings). It is not part of CI. The last run gave:

| Crossing | bias iref (uA) | doubler 2f current (mA) | buffer swing (mV) | trim span, largest step (%) | start-up (ns) | lock at 10 GHz, phase error (deg), power (mW) |
|---|---|---|---|---|---|---|
| ss, 1.32 V, -20 C, res and cap wcs | 75.2 | 0.93 | 564 | 13.34, 1.94 | 7.5 | 1, 0.35, 26.7 |
| ff, 1.08 V, 85 C, res and cap bcs | 140.0 | 0.68 | 417 | 12.02, 1.76 | 6.4 | 1, 0.23, 30.5 |
| ff, 1.32 V, 85 C, res and cap wcs | 112.6 | 0.80 | 523 | 14.58, **2.11** | 1.8 | 1, 0.23, 34.8 |
| ss, 1.08 V, -20 C, res and cap bcs | 90.9 | 0.61 | 446 | **10.96**, 1.58 | 5.5 | 1, 0.29, 23.6 |

Every block works at every crossing and the IP locks at 10 GHz with its start-up within 10 ns.
The trim bank misses trim_step with fast transistors and slow passives, and trim_span with slow
transistors and fast passives. The MIM corner moves the bank's switched fraction by 16 to 20%,
and the transistor corner by as much in the same direction, because the node's wiring and
device capacitance do not follow the MIM. At the locked corners the two cancel, at these
crossings they add, and the switched fraction spreads from 24.5% to 33.9%. Seven steps of at
most 2% and a span of at least 12% allow a spread of 14/12, so no sizing of this bank meets
both rows at both crossings. Both cases stand in signoff/pending with their figures.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. Its configuration is
signoff/ilitra.toml, which includes the specification's rows and corners from
signoff/ilitra.limits.toml. Every figure that is not met yet, and every part of the
specification that is not built yet, stands in signoff/pending with its reason.

## Set-up and use

On a fresh machine of this kind (ngspice 45, signoff and the IHP SG13G2 kit installed):

```
make layout   # draws build/gds/ilitra_core.gds
make extract  # extracts the drawn core and merges its fingers
make lock     # installs the Python packages, extracts, then runs the lock bench at typical
make test     # installs the Python packages, then runs the tests of the measurement code
```

`make signoff` runs the whole sign-off, and `bash .ci/run` runs what CI runs.

## CPU

Measured on this machine (8 cores) with the schematic. One lock run at tt (three 10 ns
trim runs and a 25 ns lock run) took 49 CPU seconds, about 0.9 CPU s per ns of transient with
model loading included, against the 2 s per ns that the architecture estimated. A lockrange
run (four trim runs and eleven 25 ns edge runs) took 345 to 366 s, and single_phase, the
longest bench run, 615 s. The whole `signoff run` of CI took 1041 s of wall time on 8 cores
(`bash .ci/run` on a clean clone, which prints it at its end).

| Bench | Runs in a whole sign-off | Transient a run | Wall time a run |
|---|---|---|---|
| lock | 9 at the corners, 40 mismatch samples | 55 to 65 ns | about 1 min |
| lockrange | 3 | about 315 ns | 6 min |
| single_phase | 1 | about 590 ns and six doubler runs | 10 min |
| relock | 6 | 70 ns | about 1.5 min |
| startup | 3 | 51 ns | about 1 min |
| trim | 3 | 80 ns | about 2 min with the decoder (2.1 min at tt) |
| bias | 6 | up to 32 us, bias block alone | seconds |

The plan's budget holds without shorter windows, and single_phase keeps `minutes = 60`.

The decoded bank, its decoder and the drawn core have since raised that cost. The same lock
run at tt (`signoff sim signoff/ilitra.toml lock --corner tt --samples 0 --at fin=5e9`) took
93 CPU s with the decoder and the schematic core, 106 s with the extracted core as merged by
`make extract`, and about 260 s with Magic's netlist as written. The table above has not been
measured again.
