Design review
=============

The plan was reviewed before design work by reviewers who had no part in it (R1 to R11). A second
reading of the plan found R12 to R14, and a review of the revised plan after the first cut found R15
to R21. Each row gives the failing case, its severity, the fix,
the test or run that covers it, and where it stands. The figures quoted under "state" come from the
extracted core in the ``make signoff`` run that the README reports.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - With the bank on the antenna side, each flip moved switch junctions onto A and C (170 to 540 fF),
       and the common-mode line alone grew to 1.0 to 2.4 dB.
     - serious
     - Bank and shunt inductor on the stack side; bank switch sides face the stack ends (slices 1, 4) and
       B (slices 2, 3); crossover and bank switches in isolboxes; smaller inner inductors.
     - ``core_caps`` bench of the core configuration (capacitance of A, B and C to ground in every state,
       every corner, on the extracted core); ``beam``
       bench log (loss of each state with its flip pattern).
     - covered
   * - R2
     - Crossover sized at ss_cold; its on-resistance is highest at ss_hot.
     - serious
     - Switches sized at ss_hot (4 x 264 um); 6.7 ohm at ss_hot.
     - ``crossover_ron`` bench, every corner.
     - covered
   * - R3
     - The burst run stopped before state 7's window ended.
     - serious
     - Stop time from the cycle count; windows from ``sample`` and ``beam``; fewer than eight windows fail.
     - ``burst`` bench; ``tests/test_burst.py`` (a record with seven windows fails).
     - covered
   * - R4
     - The sign-off run could not fit 30 minutes.
     - serious
     - AC-only model bench; wake and p1db at most 150 ns; ``minutes`` on every bench; faults on AC benches.
     - CPU time of every bench at ss_hot and the CI wall time, in the README.
     - covered
   * - R5
     - The straight pair had no flip_b and its gates floated.
     - moderate
     - flip_b pins through every level; kit inverters in the top.
     - ``gate_levels`` bench: every crossover gate feed at the core within 10 mV of 0 V or vdd in both
       flip states; the kit's LVS deck on the drawn core (``make lvs-core``) for the gate wiring.
     - covered; signoff's own LVS refuses the isolboxes, so the kit's deck stands in
   * - R6
     - The model was compared with the run it was built from.
     - moderate
     - Model built from block parameters, compared with the full-chain run.
     - ``model`` bench at every corner; the planted fault ``slice_perturbed`` puts about 2 pF across
       slice 2's port in the top only, and model agreement must then fail.
     - covered
   * - R7
     - A straight-line fit of raw ±180° phases gave false errors of 108° and 144°.
     - moderate
     - Subtract k·psi, wrap, then fit.
     - ``tests/test_phase.py`` (psi = 127.3°: +0.9°, +15.3°, negated, three elements fail).
     - covered
   * - R8
     - Active power averaged over the whole burst read 22.5 mW as 19.5 mW.
     - moderate
     - Mean over the eight ``sample`` windows; the flow's power estimate added by a goal of the sign-off
       configuration (``active_power_with_logic_mw``).
     - ``tests/test_burst.py`` (supply step to a known current within 1%).
     - covered
   * - R9
     - ``dwell`` of 0 or 1 was undefined, and a write during a burst changed the rest of it.
     - moderate
     - ``dwell`` latched at start; values below 2 count as 2.
     - ``sequencer`` bench with dwell 0, 1, 2 and 255, a dwell change during a burst, reset in the middle
       of a state and ``start`` on the cycle where ``busy`` falls; the planted fault ``short_wake_lead``.
     - covered
   * - R10
     - Gate feeds were not in the loss budget.
     - moderate
     - Gate-feed budget line; crossover feeds of 3.3 kohm (tau about 1.5 ns); bank feeds scaled per bit.
     - ``make review-feeds``: beam at ss_cold with the crossover feeds at 2, 3.3, 6.5 and 12 kohm.
     - covered, see the README
   * - R11
     - Budget lines written with too little margin.
     - moderate
     - Lines corrected.
     - ``beam`` bench measures the loss.
     - covered
   * - R12
     - The fitted phase slope hides symmetric errors: +15, 0, 0, +15° give pair errors of -15, 0, +15°
       (12.2° RMS) and a slope of 0. A MIM shift makes exactly this shape. The ±24 mS bank could not
       reach the ±63.6° that the inner elements need in the ±17.6° and ±45° states.
     - serious
     - ``beam.phase_rms_deg`` is now the RMS over every adjacent pair and state; the slope RMS is printed
       as ``slope_rms_deg``. The bank was widened to ±42 mS in the first cut and to about ±60 mS since,
       and the table is searched at tt (R20).
     - ``tests/test_beam.py`` and ``tests/test_phase.py`` (the +15, 0, 0, +15 case); ``beam`` bench.
     - still open: the phase row stands out of reach (R15)
   * - R13
     - The steering bench drove all four antennas coherently, so opposite settling errors of symmetric
       elements cancelled in the sum and a slow gate feed could pass.
     - serious
     - One antenna at a time, the others silent but terminated; the slowest of the four counts.
     - ``steer`` bench; ``tests/test_settle.py`` (the slowest of four records in any order).
     - covered
   * - R14
     - No row showed that the LNA powers down; a mirror whose reference still conducts in sleep draws
       1 mW and passes every row.
     - serious
     - The enable cuts the reference current itself; the wake bench measures sleep current and gain.
     - ``wake`` bench: fails unless the sleep current is below 5 uA and the gain at least 20 dB down.
     - covered
   * - R15
     - The ideal-element phase floor left out the switch's off state. With an on/off ratio near 3 the
       bank needs about 1.5 times the MIM, and the best worst-corner figure is 9 to 11 degrees.
     - serious
     - The phase row is expected out of reach. The design keeps the loss row and minimises the phase
       error within it.
     - Three recorded attempts in ``doc/failures.md``; ``tools/beam_table.py --sensitivity``; ``beam``
       bench at every corner.
     - open: the phase row stands out of reach at 13.9 degrees (ss_hot, extracted), with three attempts
   * - R16
     - A wider bank shrinks the inductors and raises G, so the loss grows faster than the plan said
       (about 6.4 dB at ss_hot for a 70 mS bank before extraction).
     - serious
     - The range is the widest that keeps the extracted core within 6.5 dB at ss_hot.
     - ``beam`` bench and ``core`` bench at ss_hot on the extracted core.
     - covered: 6.42 dB at ss_hot on the extracted core (bank of 70 fF units, about ±60 mS)
   * - R17
     - The burst transient could take 6 to 13 minutes at ss_hot against its 12-minute budget.
     - serious
     - Shorter wake lead, later start, shorter stop time; both configurations run at once in CI.
     - CPU time of every bench at ss_hot and the CI wall time, in the README.
     - covered: burst 124 s of CPU at ss_hot with 13 benches on 8 cores; see the README
   * - R18
     - A 4-cycle wake lead covers a 12.75 ns wake only 3.1 times, and a half-awake LNA in state 0
       would pass every row.
     - serious
     - Wake within 13 ns at every corner; lead at least 3 times the worst wake; the burst bench fails
       unless the vcc current of the first window is within 2% of the last.
     - ``wake`` bench and ``burst`` bench at every corner; ``tests/test_burst.py``.
     - covered: wake 10.9 ns worst (ss_cold), lead 40 ns; first-window ratio 1.0003 to 1.0006
   * - R19
     - ``core_passive_loss`` nearly repeats the full-chain loss, so the core's own risks went unjudged.
     - moderate
     - Project rows in the core configuration for the capacitance of A and C and the spread of mirror
       slices at equal codes.
     - ``core_caps`` and ``core`` benches of the core configuration at every corner.
     - covered: A and C carry 237 to 263 fF against the row's 264 fF after three layout attempts (``doc/failures.md``); spread rows met
   * - R20
     - The table was chosen over the MIM corners, where the specification computes it at typical.
     - moderate
     - The table is searched at tt only.
     - ``tests/test_table.py`` (fresh table); ``beam`` bench at every corner.
     - covered
   * - R21
     - Capacitance-only extraction leaves out the summing wires' inductance.
     - moderate
     - A lumped estimate of that inductance from the drawn lengths in the top.
     - ``beam`` bench on the extracted core.
     - covered: 40 pH on each stack end from 57 um of bar, absorbed by the balun's primary
