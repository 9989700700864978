# Ilitra

Ilitra is a 10 GHz three-phase injection-locked LC ring oscillator on IHP SG13G2, for the
transmit clock of an optical-link transceiver. A three-phase 5 GHz reference from the host PLL
drives three push-push doublers, and their 10 GHz drain currents lock a three-stage LC ring at
0, 120 and 240 degrees. Three CML buffers deliver the phases to the serializer. A 3-bit
capacitor bank trims the free-running frequency once per corner, and a self-biased cascode
reference sets every tail current from the one 1.2 V supply.

```
 ref0 ±   ──► doubler A ──► n1 ──► cml_buffer ──► clk0 ±
 ref120 ± ──► doubler B ──► n2 ──► cml_buffer ──► clk240 ±
 ref240 ± ──► doubler C ──► n3 ──► cml_buffer ──► clk120 ±
             ring: n3 ─► g1, n1 ─► g2, n2 ─► g3, one shared tail
             trim0..2 ──► trim_bank at n1, n2, n3
             inductor_q10 (1.5 nH, Q = 10) from vdd to n1, n2, n3, outside the drawn core
             bias ──► tail and gate bias voltages, vmid
```

Doubling reverses the phase order. The ring node n2 lags n1 by 240 degrees and n3 lags it by
120 degrees, so ref120 injects n2 and ref240 injects n3, and clk120 is taken from n3.

## Results

RESULTS_TABLE

## Blocks

| Block | File | Ports |
|---|---|---|
| ring | cells/ring.spice | n1 n2 n3 vb vtail vss |
| doubler | cells/doubler.spice | inp inn out vb vtail vdd vss |
| trim_bank | cells/trim_bank.spice | t b0 b1 b2 vmid vss |
| bias | cells/bias.spice | vdd vss vb_dbl vtail_ring vtail_dbl vb_buf vb_tail vmid |
| cml_buffer | cells/cml_buffer.spice | in outp outn vb_buf vb_tail vdd vss |
| ilitra_core | cells/ilitra_core.spice | ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n n1 n2 n3 trim0 trim1 trim2 vb_dbl vtail_ring vtail_dbl vmid vdd vss |
| ilitra | cells/ilitra.spice | ref0_p ref0_n ref120_p ref120_n ref240_p ref240_n trim0 trim1 trim2 clk0_p clk0_n clk120_p clk120_n clk240_p clk240_n vdd vss |
| inductor_q10 | models/inductor_q10.spice | a b |

Three port lists differ from the architecture. The ring's gates are biased at vdd, so the ring's
vb pin is tied to vdd in ilitra_core and the bias block has no vb_ring output. The doubler's
cascode gate is tied to vdd, so there is no vcas pin. The trim bank needs no vdd pin.

## IP ports

| Pin | Direction | Description |
|---|---|---|
| ref0_p/n, ref120_p/n, ref240_p/n | input | 4.85 to 5.15 GHz differential reference, 0.9 V common mode; ref120 lags ref0 by 120 degrees, ref240 by 240 |
| trim0, trim1, trim2 | input | static trim code, trim0 the least significant bit; a set bit adds capacitance and lowers the frequency |
| clk0_p/n, clk120_p/n, clk240_p/n | output | 9.7 to 10.3 GHz CML clocks; clk120 lags clk0 by 120 degrees, clk240 by 240 |
| vdd, vss | supply | 1.08 to 1.32 V |

## Testbenches

Every bench feeds the reference through 50 ohm as 250 mV-per-side sinusoids, supplies vdd
through 0.5 ohm, drives the trim bits through 1 kohm and loads each clock pin with the
serializer input it drives (an sg13_lv NMOS gate of 4 um / 0.13 um). The schematics carry
cparasitic wire loads of 30 fF at each ring node, 5 fF at each ring gate and 20 fF at each
clock output. The common circuit is benches/ilitra_bench.inc.

A bench that needs trim runs the search of benches/trim_search.inc first. Each step is a
free-running run of 10 ns, seeded by a reference burst that decays with a 1 ns time constant,
and ilitra/trim.py measures its frequency and names the next code. The search is a successive
approximation over the three bits that ends by keeping the nearer of the two codes around
f_trim (9.85 GHz, in ilitra/trim.py).

| Bench | Form | Figures |
|---|---|---|
| lock | deck benches/lock.sp, post ilitra/post.py | locked, phase_error_deg, power_mw, swing_mv, f_out_ghz, drift_deg, trim_code_chosen, f_free_ghz, vdg_max_v, vds_max_v |
| lockrange | command ilitra/lockrange.py | f_low_ghz, f_high_ghz, range_pct, trim_code_chosen, f_free_ghz |
| startup | deck benches/startup.sp, post | t_start_ns |
| relock | deck benches/relock.sp, post | t_settle_ns |
| trim | deck benches/trim.sp, post | span_pct, step_pct, f_code0_ghz to f_code7_ghz |
| bias | deck benches/bias.sp | iref_ua and the bias voltages |
| single_phase | command ilitra/single_phase.py | range_ratio, i2f_single_ma, i2f_sum_ma, range_multi_pct, range_single_pct |
| doubler_block, buffer_block | decks | block figures, run by hand; no row uses them |

The lock criterion is a swing of at least 300 mV peak-to-peak differential on each clock, an
output frequency within 1e-4 of twice fin, less than 2 degrees of drift against the doubled
reference between the two halves of the 10 ns window, and clk120 lagging clk0 by 120 ± 60
degrees. The adjacent-phase error is averaged over whole reference periods. Start-up is timed
from vdd reaching 90% to the first of at least 20 output cycles that all meet the lock
criterion to the end of the run. Settling is the last time after the reference phase step at
which the clk0 phase, averaged over one reference period, lies more than 2 degrees from its
final value.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. Its configuration is
signoff/ilitra.toml, which includes the specification's rows and corners from
signoff/ilitra.limits.toml. Every figure that is not met yet, and every part of the
specification that is not built yet, stands in signoff/pending with its reason.

## Set-up and use

On a fresh machine of this kind (ngspice 45, signoff and the IHP SG13G2 kit installed):

```
make lock     # installs the Python packages, then runs the lock bench at typical and prints its figures
make test     # installs the Python packages, then runs the tests of the measurement code
```

`make signoff` runs the whole sign-off, and `bash .ci/run` runs what CI runs.

## CPU

CPU_TABLE
