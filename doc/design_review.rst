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
     - ``lockrange`` at every corner (rows lock_low, lock_high). The model rows that print the
       injection ratio and loaded Q are not built yet and stand in signoff/pending.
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
       whole schematic, and 615 s for the longest run (README, CPU table). Faults are to aim at
       short rows.
     - README CPU table, from the measured CI run.
   * - 7
     - A comparator search leaves the free-running frequency up to a whole step above f_trim.
     - medium
     - The search ends by comparing the two codes around f_trim and keeping the nearer.
     - ``lock``, ``startup``, ``relock`` and ``lockrange`` print trim_code_chosen and f_free_ghz;
       tests in tests/test_trim.py on known frequency tables.
