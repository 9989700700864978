Design review
=============

The architecture was reviewed before any circuit was built, by reviewers who had no part in it
and were given only the specification and the plan. Each finding below carries a failing case
worked by hand, the fix taken into the design, and the test or run that covers it. No limit of
the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Injection ratio not held across corners. With untailed stages the ratio falls to about
       0.12 at 1.32 V, fast, 85 C, and the lock range to 6.5 to 7.7%.
     - high
     - The ring runs from one shared tail and each doubler from its own tail, all mirrored from
       the one reference, so amplitude and injection current are set by current ratios.
     - ``lockrange`` at every corner (rows lock_low, lock_high, model_agreement). It prints the
       injection ratio, loaded Q and gain margin from block runs of the extracted core.
   * - 2
     - Device stress at 1.32 V, fast. Without tails a ring drain-gate voltage reaches 1.6 to
       2.0 V, the doubler 1.65 V and an off trim switch 1.57 to 1.82 V.
     - high
     - Tails limit the amplitude, each doubler pair sits under a cascode with its gate at vdd,
       and off trim switches hold their drains at vmid through rppd.
     - ``core`` (signoff/ilitra_core.toml) prints vdg_max_v and vds_max_v of the ring devices
       and the off trim switches' drain range at every corner, with the row ring_stress; the
       doubler block bench prints the doubler's largest terminal voltage.
   * - 3
     - Trim rows at the cap corners: span and step scale together with the switched fraction,
       and both hold only inside a window about 7% wide.
     - high
     - Weights near 1 : 2.04 : 4.16, the unit sized with the off switch in series, the bank
       centred in the window. Six attempts (doc/failures.rst) showed a further cause the review
       did not count: the inductor's series loss lowers the tank Q as capacitance is added, and
       the upper steps shrink by a factor near 1.5. The span row is met and the step row is
       missed at every corner, and stands in signoff/pending.
     - ``trim`` at every corner (rows trim_span, trim_step).
   * - 4
     - The start-up figure passes a circuit that never starts: a flat final swing makes
       "above 90% of its final swing" true from time zero.
     - medium
     - Start-up is timed to the absolute lock criterion (300 mV swing, twice fin, the right
       sequence) held to the end of the run; a run that never meets it prints no value.
     - ``startup`` at every corner; tests test_startup_fails_on_a_flat_trace,
       test_startup_fails_when_it_starts_at_the_very_end and
       test_startup_in_the_wrong_sequence_fails.
   * - 5
     - The single-phase variant was neither at equal injection current nor at equal loading.
     - medium
     - Same circuit: ref120 and ref240 held at their common mode, and the ref0 drive raised
       until doubler A's 2f current from block runs equals the three doublers' sum. The doubler
       block runs show that one doubler saturates near 0.9 mA, below the 1.76 mA sum, so the
       comparison is run at the largest current one doubler gives and printed as such.
     - ``single_phase`` prints i2f_single_ma and i2f_sum_ma beside range_ratio.
   * - 6
     - CPU budget: planted faults and extracted netlists were left out of the estimate.
     - medium
     - The rate was measured on the first circuit: about 0.9 CPU s per ns of transient for the
       whole schematic, and 615 s for the longest run (README, CPU table). The faults aim at
       short rows: function_tt (one lock run), trim_step (three trim runs) and phase_error (nine
       lock runs) for the doubler tail fault, which no cheaper row catches.
     - README CPU table, from the measured CI run; the [[fault]] entries of signoff/ilitra.toml.
   * - 7
     - A comparator search leaves the free-running frequency up to a whole step above f_trim.
     - medium
     - The search ends by comparing the two codes around f_trim and keeping the nearer.
     - ``lock``, ``startup``, ``relock`` and ``lockrange`` print trim_code_chosen and f_free_ghz;
       tests in tests/test_trim.py on known frequency tables.

The first circuit was then reviewed from its netlists, its stored waveforms and one whole
sign-off run, and the changes that followed from it were reviewed once more against the
specification and the plan alone. Those findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 8
     - The start-up measure passes an oscillator that is not locked: a period within 1% of
       1/(2 fin) counted as locked, so the ss run slipping from 127 to 234 degrees counted, and
       a ring with no injection within 1% of twice fin would pass.
     - high
     - Start-up is timed to a 45 degree window on the clk0 phase against the doubled
       reference, with every clock above 300 mV in order, held from then to the end of a
       41 ns run. A run whose phase still moves at its end gives no figure.
     - ``startup`` at every corner; tests test_startup_fails_on_a_ring_half_a_percent_off,
       test_startup_time_of_an_exponentially_settling_phase,
       test_a_cycle_slip_moves_the_start_past_it, test_startup_fails_while_the_phase_still_moves
       and the flat, late and wrong-order tests.
   * - 9
     - A 2 degree start-up criterion fails at every corner, because the injection strength and
       the ring amplitude settle with time constants near 5 ns.
     - high
     - The row uses the 45 degree window. The 2 degree settling from power-up is printed as
       information (t_settle_ns, target 20 ns), and the bias poles were moved (finding 10).
     - ``startup`` prints t_settle_ns.
   * - 10
     - Start-up at ss misses by 6 ns: the doubler gate bias settles after the ring starts.
     - high
     - vb_dbl runs at 400 uA, the doubler gate resistors are 2 kohm, and every PMOS of the bias
       has a 0.25 um gate so that the reference settles within 5 ns of its start-up kick
       (doc/failures.rst, start-up attempts 5 and 6).
     - ``startup`` at tt, ss and ff.
   * - 11
     - A binary bank cannot meet both trim rows at the three corners.
     - high
     - Seven thermometer units per node in a geometric progression, and a static CMOS
       trim_decoder shared by the three banks.
     - ``trim`` at every corner (rows trim_span, trim_step; monotonic and switched_pct
       printed); tests test_switched_fraction_and_monotonic and
       test_one_rising_step_is_not_monotonic.
   * - 12
     - Equal steps of 1.85% at tt leave the ss span at 11.9%, and ff runs out of the bank.
     - medium
     - Units sized with 1.6 um of switch per fF, which keeps the switched fraction within 2% of
       tt at ss and ff, and the bank centred so that ss is trimmed at code 1 with code 0 to
       spare. ff takes the larger residual. Each corner's residual is printed.
     - ``trim``, ``lock`` and ``lockrange`` at every corner print the code and residual_pct;
       tests test_residual_against_the_target and test_residual_without_a_frequency_fails.
   * - 13
     - vmid sags with the trim code as the on switches' hold resistors load the divider.
     - medium
     - The divider is 82 ohm a side, which holds vmid within 27 mV over every code at every
       corner, for 8.8 mW at tt.
     - ``trim`` prints vmid_code0_v, vmid_code7_v and vmid_spread_mv; test
       test_mean_level_and_missing_node.
   * - 14
     - The ss lock band ends 75 MHz above its row, before extraction and the finer trim.
     - medium
     - Doubler tails of 2 mA at tt and 0.6 pF coupling capacitors. On the schematic with its
       estimated wire loads every band clears its row by 2% (ss 9.44 to 10.60 GHz).
     - ``lockrange`` at every corner.
   * - 15
     - Probes into the ring inside the IP break once the core is extracted.
     - high
     - ring, doubler and trim_bank stay listed as schematic cells beside the drawn core, and
       the ring stress and off-switch drain figures moved to the core's own bench, where the
       core is the top instance.
     - Every locked row runs on the extracted core; ``core`` in signoff/ilitra_core.toml (rows
       core_locked, ring_stress); tests test_core_stress_and_off_drains and
       test_extracted_core_replaces_the_schematic_core.
   * - 16
     - The single-phase variant is not at equal current, and moving the doublers onto n1 would
       unbalance the tanks.
     - medium
     - Doubler A gets a three-fold tail in a schematic variant and both cores run as schematics
       with wire loads from the extraction. The three-fold tail reaches only 1.90 mA of 2f
       current against the three doublers' 2.49 mA, because the tail runs in triode, so both
       sides are compared at 1.90 mA, with the three-phase drive lowered to match
       (doc/failures.rst, Doubler).
     - ``single_phase`` prints both 2f currents, both ranges, their ratio and the model's ratio
       at equal current and at equal power.
   * - 17
     - CI time after the decoder and extraction would reach about 265 CPU minutes.
     - high
     - Trim-search runs cut from 10 to 6 ns with a 0.5 ns seed burst, lock runs from 25 to
       20 ns, and the extracted fingers merged into multi-finger devices. .ci/run prints its
       CPU minutes beside the wall time.
     - README CPU table, from the measured CI run.

With every row met, the landed design was measured on cases that no bench had been tuned on
(other reference drives, crossed corners, a second mismatch draw, tank mismatch, a finer time
step), and the plan's next work (reference drive, power, power-down, layout of the whole IP,
CPU) was reviewed once more against the specification and the plan alone. Those findings are
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The lock band follows the reference drive. At ss on the extracted core it is 6.0% at
       125 mV a side (both lock rows fail), 9.5% at 200 mV and 10.6% at 250 mV, because the
       doubler tail runs in triode and the conduction angle widens with the drive.
     - high
     - The doubler is sized for the band at 175 mV at ss with its tail in saturation, and the
       pair's headroom and stress are checked at 375 mV. The drive is set once, in
       benches/reference.inc, and the benches and the model read it there or from a row.
     - Project rows lock_low_drive and lock_high_drive (lockrange at ss, 175 mV);
       ``make drive`` (lockrange at tt, ss and ff over 125 to 375 mV), recorded in the README.
   * - 19
     - The model is always wide and drifts on cases it was not fitted to: +15.6% at ss, +28%
       with fast transistors and slow passives, +30% at 200 mV, where it took its injection at
       the nominal drive.
     - medium
     - The model takes its injection and its injection ratio from block runs at the bench's
       own drive. Its attempts at a tighter band are in doc/failures.rst (Model).
     - ``lockrange`` prints model_error_pct at every corner (row model_agreement);
       ``make drive`` prints it over the drive range.
   * - 20
     - The drawn top cannot be the ``ilitra`` that holds the lumped tank inductors, and the
       ring-node routing has no capacitance budget.
     - high
     - The macro is the IP less its inductors, with n1 to n3 as tank pins at the left ends of
       the core's node buses, and the schematic is split the same way (cells/ilitra.spice has
       the tank pins, and benches/ilitra_bench.inc hangs the inductors on them). The buffers
       stand in a column at the band's right end with equal taps, so each node carries 5.8 to
       6.1 fF more than in the core alone, the buffer's input plate included, where the
       schematic buffer had 3 fF.
     - signoff/ilitra_macro.toml (DRC, LVS, LEF, the macro_idle bench and the planted fault
       clk120_pins_crossed); every IP bench of signoff/ilitra.toml simulates the extracted
       macro; the node wiring is in the README (Layout, Macro).
   * - 21
     - Wake from power-down would miss 2 degrees within 20 ns at ff, clamping vb_dbl makes
       every wake recharge six 0.6 pF coupling capacitors, and a kick coupled from the pd edge
       fails for a slow edge.
     - medium
     - vb_dbl is left on its diode in power-down, the start-up kick is armed while pd is held,
       and the 2 degree wake settling is printed with a target set from the measured run.
     - ``powerdown`` at every corner (rows pd_current and wake) and its run with pd asserted
       through the supply ramp.
   * - 22
     - A source follower cannot hold vmid within 30 mV for under 1 mA, a high-resistance
       divider cannot settle the follower's input at start-up, and the buffer is a feedback
       loop with no stability shown.
     - medium
     - A flipped voltage follower with a PMOS shunt to vdd, fed by a divider of at most
       12 kohm, vmid clamped to vss in power-down.
     - ``trim`` prints vmid at codes 0 and 7 (row vmid_spread); ``vmid_loop`` at every corner
       and both loads (row vmid_phase_margin).
   * - 23
     - CPU: the power-down bench and both lock rows at 175 and 375 mV at three corners would
       pass the 150-minute budget.
     - medium
     - The trim search takes two or three shorter runs, lock runs settle for 7 ns, relock
       stops 8 ns after its step, the doubler-tail fault runs on the doubler block, and only
       the ss lockrange at 175 mV runs in CI.
     - .ci/run prints its CPU minutes; the README's CPU table.
   * - 24
     - The power table did not add up, and a 21 mW target would have left too little for
       doubler tails that give the 2f current at the lowest drive.
     - low
     - Branch currents taken from the lock bench before any allowance, and a 23 mW target at
       tt.
     - ``lock`` prints the branch currents (row power_budget).
   * - 25
     - The bias already named its PMOS mirror gate line pd, so a new pd port would merge the
       two nets and LVS of a drawn bias would still match.
     - low
     - The internal net is renamed before the pin is added.
     - ``powerdown`` at every corner; LVS once the bias is drawn.
   * - 26
     - The clocks' duty cycle is 50.4 to 51.6% (ss worst), so their falling edges stand up to
       6 degrees from a 60 degree spacing. The specification holds rising edges only.
     - low
     - ``lock`` prints duty_pct. The buffers hold 50 ± 1% with their duty-cycle servo (finding
       27), and the drawn buffers in the extracted macro do so too.
     - ``lock`` duty_pct at every corner and lock frequency on the extracted macro (row
       duty_cycle) and in every mismatch sample (row yield_duty); the datasheet states it.

The margin work was then measured from one whole sign-off run on a clean clone and from runs
that no bench had been tuned on. The two findings that concern the circuit as built are below.
The others of that review (28 to 32) concern the outer stage, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - The buffers' offset sets the adjacent-phase error under mismatch. Each device added by
       the margin work takes its own draw, and the worst sample of yield_phase went from 1.48
       to 2.69 degrees against the row's 3. Over 120 samples of three draws the duty cycle at
       ss was 51.2 to 52.3%, so the duty error is systematic and the offset adds to it.
     - high
     - Each buffer has a duty-cycle servo: a sense pair compares the averages of its two
       outputs and biases both pair gates from its loads. The output average at 50% duty is
       about 28 mV at every corner, because one gate follows the ring node and the other is
       held, so the sense pair is unequal and balances there. The servo halves the offset on
       the rising edges and no more. The worst sample met its 1.5 degree design target in the
       last draw with the schematic periphery (1.29 degrees), while two earlier netlists' draws
       gave 1.84 and 1.70 degrees, the first draw of the extracted macro 1.89 degrees, and the
       draw with the held bias loop 1.20 degrees (doc/failures.rst, Output buffer). The drawn
       macro needs a 3 fF load on each clock wire to keep the duty cycle centred
       (doc/failures.rst, Macro: duty cycle low at ss).
     - ``lock`` prints duty_pct in every run (rows duty_cycle at every corner and lock
       frequency, yield_duty in every sample, yield_phase); ``buffer_loop`` at every corner
       (row buffer_phase_margin).
   * - 33
     - A 1 ns pd pulse while locked stops the clocks for about 9 ns. The pulse leaves the beta
       multiplier in its zero-current state while su, the kick's arming node, is still low, and
       su rises on the 5 uA pull-up at about 65 mV a ns, so the kick fires some 9 ns after pd
       falls and the phase is still moving 23 ns after the pulse.
     - medium
     - The bias opens its loop at both rails in power-down, with a header switch on the PMOS
       mirrors and a footer under the beta multiplier's NMOS side, so pgate and nd keep their
       charge and the reference is back as the switches close. A small PMOS lifts su while pd
       is high, so a power-down of about 10 ns or more arms the kick and a 1 ns pulse does
       not. The first fix, which lifted su within the pulse and reset the loop, left the drawn
       bias at a quarter of its reference after the pulse (10.02 ns at ss on the extracted
       macro, doc/failures.rst, Macro: slow phase after a pd pulse).
     - ``powerdown`` adds a 1 ns pd pulse while locked and times its wake to the 45 degree
       window at every corner (row pulse_wake).

Later runs of the lock edges and of Magic's netlist of the macro showed two statements of the
documents to be false.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 34
     - Lock edges come from 16 ns runs, read before the lock near each edge settles, so bands
       are narrow and model_agreement optimistic. Magic's one-finger macro runs several percent
       slow.
     - low
     - The documents state both.
     - README (Results, Layout), datasheet.
