Design review
=============

The plan was reviewed before design work by reviewers who had no part in it (R1 to R11). A second
reading of the plan found R12 to R14, and a review of the revised plan after the first cut found R15
to R21. A review of the first release found R22 to R30, and a review of the plan as revised after it
found R31 to R38. A review of the core with its wiring found R39 to R46, and a burst bench R47. Each row gives the failing case, its severity, the fix, the test or run that covers
it, and where it stands. The figures quoted under "state" come from the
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
     - covered, since replaced by the stack path's partial inductances from the drawn shapes (R39):
       338 pH on each stack end, matched to the balun's primary by a MIM across it (R47)
   * - R22
     - The extraction is capacitance only, so the bank's bit routing (Metal3 buses 0.8 um wide, Metal4
       tracks 0.6 um wide, two-cut Via3s) went into the netlist with no resistance. Estimated from the
       drawn shapes, each bit's wiring is 8.6 to 17.6 ohm at typical values, while the MSB switch is
       about 1.2 ohm at ss_hot. A core bench run of the review at ss_hot, on the extracted core with
       those resistors added, lost 8.6 dB against the 7 dB limit, and 7.9 dB with half of them.
     - serious
     - Each switch beside or under its units, with a via stack on every finger; the layout script
       computes every RF path's resistance from its drawn shapes, and the extraction step inserts it;
       budget 20% of each switch at ss_hot (R32).
     - ``core`` and ``beam`` benches at every corner with the wiring resistors in;
       ``tests/test_wiring.py`` (a shape with a known answer); one core run with the wiring doubled,
       recorded in Design failures.
     - covered: each bit 16 to 19% of its switch, the core 6.64 dB at ss_hot with the wiring in, 7.00 dB with it doubled
   * - R23
     - The function rows look at state 5 alone. The model's angle sweeps (``make sweeps``) give states 0,
       3, 4 and 7 only 0.90 to 0.99 dB over every other state at their own angle at ss_hot, and states 1
       and 6 only 0.75 dB at ff_cold, so not every state beats all the others by the row's 1 dB.
     - serious
     - A ``selectivity`` bench puts a source at each state's angle and reads the 8 x 8 gain matrix; its
       least margin is a project row of at least 1 dB at every corner; the table search at tt weighs
       the least selectivity of all eight states.
     - ``selectivity`` bench at every corner.
     - not built yet
   * - R24
     - The n-ring of each crossover isolbox was tied to its isolated p-well, which held the deep n-well's
       junctions at 0 V, where their capacitance is largest. The LVS stand-in gave every ring a net of
       its own, so no check saw the tie. In a core_caps run of the review at ss_hot on the extracted
       core, holding the ring at 1.08 V through 200 kohm took A and C from 263 to 211 fF (row 264 fF).
     - serious
     - Every isolbox ring to vdd through an rhigh; vdd carried up to the core's pins; the LVS stand-in
       compares the ring's net.
     - ``core_caps`` bench at every corner; ``make lvs-core`` with a source whose ring is left on the
       well, which must fail.
     - covered: A and C at 177 fF at ss_hot; the ring-on-well patch fails ``make lvs-core``
   * - R25
     - The shunt inductor models had no capacitance to substrate, no leads and no coupling, though the
       inductors sit outside the drawn core. In a core run of the review at ss_hot on the extracted core,
       10 pH of lead on each inductor raised the loss from 6.85 to 6.99 dB and moved mid-code resonance
       by 5%. A TopMetal2 loop near 100 pH has an estimated 10 to 20 fF to substrate, and two such ends
       land on each of A and C.
     - serious
     - Inductor models with capacitance to substrate at each end and the lead from the landing, from a
       stated drawn size; coupling stated from the placement; inductors tuned with both.
     - ``core`` and ``beam`` benches at every corner; ``tests/test_inductor_parts.py``.
     - covered: a one-turn TopMetal2 square of 61 um (83.9 pH drawn) with a 10 um lead (3.7 pH,
       22 mOhm), 10.6 fF to substrate at each end (``tools/inductor_parts.py``); neighbours couple at
       k = -0.0016 and each coil with its own slice's branches at under 0.007, both left out;
       inductors tuned with lead and capacitance to 82.7 and 70.7 pH
   * - R26
     - ``gate_levels`` reads the buffer outputs at the core's control pins instead of the gates behind
       the 3.3 kohm feeds, so only a broken buffer could make it fail.
     - moderate
     - The gate nets are labelled in the core's top cell, and the bench probes them there.
     - ``gate_levels`` at every corner.
     - not built yet
   * - R27
     - The stability sweep ended at 40 GHz. Carried on to 200 GHz, the least mu at ff_cold falls from
       1.66 to 1.21 (stability run of the review at ff_cold, schematic LNA).
     - moderate
     - The row's sweep runs from 0.1 to 200 GHz, as its description in the lock says.
     - ``stability`` at every corner.
     - covered
   * - R28
     - The HBT voltage row is taken at the operating point, and nothing checks the collector swing at
       the input P1dB.
     - moderate
     - The ``p1db`` bench prints the peak collector-base and collector-emitter voltages at the
       compression point and holds them to the model card's limits.
     - ``p1db`` at every corner.
     - not built yet
   * - R29
     - The datasheet's beam table differed from the committed table: state 3, element 1 read 1 where
       the table holds 2.
     - moderate
     - The datasheet's beam table is generated from the committed table.
     - A unit test that compares the two.
     - not built yet
   * - R30
     - In a composition of the extracted slice's admittances (an estimate), no change that the technique
       leaves open (unequal inner and outer banks, a fixed MIM on one group, detuning from 1.00 to 1.12,
       off drains at 1.2 V, smaller switches; a 6-bit bank in the ideal-element model only) took the
       worst composed figure below 14.2 degrees, against 14.4 degrees for the release. Every lossless
       shunt network has a positive MIM coefficient, so a MIM corner shifts all elements the same way,
       and those at small phase about four times as far as those near ±60°.
     - analysis
     - Both phase rows stand out of reach; the lock names three attempt records for each.
     - The ``beam`` bench at every corner, printing the best figure; the three records "Phase rows out
       of reach", attempts 1 to 3.
     - covered
   * - R31
     - The core row's loss did not close. From 6.85 dB at ss_hot (core bench, extracted core), the
       wiring and the inductor leads and substrate capacitance bring it to an estimated 7.2 to 7.3 dB;
       the n-ring bias gives back only about 0.01 dB; and the plan's 6.5 dB target was set on the
       full-chain loss, which reads 0.44 dB below the core row.
     - serious
     - The tally starts from the core row, with the levers in order: unequal banks, switch sizes set
       with the wiring in, then a narrower bank range. The core row and the function rows hold and the
       phase rows give. Budget 6.9 dB on the core row at ss_hot.
     - ``core`` bench at every corner; one core run with the wiring doubled, recorded in Design
       failures.
     - covered: the core row 6.64 dB at ss_hot against the 6.9 dB budget
   * - R32
     - Holding the MSB's wiring to 10% of its switch (0.12 ohm) would take about 1,400 cuts at every via
       level at the high-resistance values, where the 96-finger switch has room for about 950 Via1 cuts
       a terminal, so it cannot be drawn; and a factor of two in the estimate costs 0.13 dB, not under
       0.1 dB (estimates from the kit's values).
     - serious
     - Budget 20% of each switch at ss_hot (about 0.2 ohm for the MSB, a via stack on every finger),
       0.3 dB with the crossovers; the layout script prints the cut count at every via level.
     - The layout script's print of each path's resistance and cut count; the ``core`` bench with the
       resistors in.
     - covered
   * - R33
     - A narrow-scan preset of eight states over ±20° spaced adjacent states 17.6° apart in psi, which
       leaves them 0.52 dB apart even in an ideal array (1 dB needs 24.3°); its ±14.1° states ask 66°
       of an element, past the bank's ±56° (ideal-array arithmetic).
     - serious
     - The preset is dropped; the datasheet gives the reach and spacing limits for users' own tables.
     - None needed; the datasheet states both limits.
     - not built yet
   * - R34
     - Table flops clocked on every 100 MHz cycle draw power with no data change: 0.5 to 1.4 mW for 192
       to 384 flops, estimated from the internal and clock-pin energy of sg13g2_dfrbp_1 in the kit's
       Liberty, which breaks the 1 mW logic row.
     - serious
     - Each word's registers are clocked through the kit's clock gate (sg13g2_lgcp_1) only when
       written.
     - ``logic_power`` from the flow's report.
     - not built yet
   * - R35
     - A table change took eight frames, and a ``start`` between two of them ran a burst on a mix of
       old and new words. A frame whose ``cs_n`` rose 10 ns before ``start`` reached the port after
       ``busy`` rose and was lost without notice.
     - serious
     - Frames write a shadow table; a load command copies it into the working table on the first edge
       with ``busy`` low; a read frame returns a load-pending bit.
     - ``sequencer`` bench with a ``start`` in the middle of an eight-frame load and 1, 2 and 3 cycles
       after ``cs_n`` rises; a planted logic fault in the port.
     - not built yet
   * - R36
     - The wiring estimate ignored temperature (the kit's coefficient of 3.53e-3 per kelvin makes the
       wiring 1.275 times as resistive at 105 °C) and took Metal1 at Metal2's sheet resistance (110
       against 88 mohm per square).
     - moderate
     - Both in the estimate.
     - ``tests/test_wiring.py``, the unit test of the wiring-resistance estimate.
     - covered
   * - R37
     - The isolbox rings need vdd, but phase_shifter and shifter_array had no vdd pin to carry it to
       the leaves; and the drawn LNA kept its old ports although its three inductors leave the cell.
     - moderate
     - vdd up the hierarchy to the core's pins; the LNA split into a drawn cell with both ends of each
       inductor as pins and a SPICE level above it holding the lumped inductors.
     - LVS of the core (``make lvs-core``) and of the LNA.
     - vdd: covered; LNA: not built yet
   * - R38
     - If ``miso`` changes on the synchronised falling edge of ``sclk``, a bit moves 20 to 40 ns after
       the pin's edge, which leaves 10 to 30 ns of the 50 ns half period at 10 MHz (cycle count).
     - moderate
     - Each bit is presented on the clock edge after the synchronised rising edge of ``sclk``, which
       leaves 60 to 80 ns.
     - ``sequencer`` bench reading back at 10 MHz with the master sampling on the rising edge.
     - not built yet
   * - R39
     - The resonators held no inductance but the lumped inductors: the bank's current ran along the sp
       and sn conductors to the pins and along the leads to the inductors, and none of it was in the
       netlist. 3 pH more on every shunt inductor moved the pair RMS at ss_hot from 14.44 to 15.97
       degrees.
     - serious
     - Partial self and mutual inductance of every RF segment from the drawn shapes, inserted as L and
       K where the current flows; inductors as parts (R25); the bank drawn short (R46); runs with every
       estimated inductance at 0.7 and 1.3 times.
     - ``tests/test_inductance.py`` (closed forms); ``tests/test_extracted_netlist.py``; ``core``,
       ``beam`` and ``burst`` benches at every corner; the scaled runs in ``doc/failures.md``.
     - covered: each bank bit, each crossover net and each bank's shared manifold carry their loops and
       couplings; the stack's own series path (676 pH) sits in the summing wires
   * - R40
     - The bank's sn sheet was charged column by column, each column with its full run from the pin,
       and conductors that every bit shares were counted per bit alone.
     - moderate
     - Every conductor that carries several units' current walked segment by segment with the current
       it carries; the manifold that every bit shares counted once per slice, in series with the bank's
       inner node.
     - ``tests/test_inductance.py`` (equal taps along a strip against the known sum);
       ``tests/test_extracted_netlist.py`` (the shared resistors); the layout script's print.
     - covered: bits 15.5 to 18.0% of their switches at the high corner and 105 C, shared manifold
       4.9 mOhm (sp) and 3.5 mOhm (sn)
   * - R41
     - The antenna halves were drawn differently, and the an net carried 159.3 fF against 147.0 fF for
       ap, 12 fF more to vss.
     - moderate
     - Both source plates carry TopMetal2 and inp's is sized so that ap and an carry alike capacitance;
       a project row in the core configuration.
     - ``core_antenna_balance`` row (``core_caps`` bench) at every corner.
     - covered, with a caveat: ap and an within 0.27 to 0.37% (``make check`` run of ac57818), but the feeds are not mirror images,
       since both antenna pins sit at the core's left edge and the an feed crosses the crossover
   * - R43
     - Two measurement tests could not fail on a likely slip: every state had the same loss in
       ``tests/test_core.py``, and every crossover path and side the same value in
       ``tests/test_extracted_netlist.py``.
     - serious
     - Unequal values in both orders.
     - The two test files; each mutation (best state for worst, antenna for bar, sp for sn) fails them.
     - covered
   * - R45
     - Three fault patches applied only with fuzz or an offset.
     - minor
     - Regenerated against the present files.
     - ``tests/test_fault_patches.py`` (each patch applies with neither fuzz nor offset).
     - covered
   * - R46
     - The drawn slice's resonator loop was about as large as the whole resonator: each bank fed from
       the left end of its array, sp along the bottom of the slice and sn along the top, about 69 pH
       between the units and the pins in series with the bank.
     - serious
     - The bank turned a quarter in its slice, sp on TopMetal1 strips under a TopMetal2 sn sheet, both
       into a broadside manifold along the array's long side with the inductor's 60 um landing at its
       middle, at the core's edge; budget 3 pH between the units and the port.
     - The layout script's print of each bank's series loop; ``core``, ``beam`` and ``burst`` benches at
       every corner; the scaled runs.
     - covered: 2.96 pH, each unit weighted by its current (56 pH for the released slice's drawing)
   * - R47
     - From the reset words, state 0's gates lifted the stack 0.2 V, held by its only DC path, 55 kohm:
       7.28 dB, 4.4 deg while sampled.
     - serious
     - Balun primary DC-coupled, with a MIM across it.
     - ``sampled`` bench.
     - covered
