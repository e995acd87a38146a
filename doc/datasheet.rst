Pewsteer datasheet
==================

Pewsteer is a four-element 12 GHz receive beamformer IP for the IHP SG13G2 die of an industrial radar
sensor. The four differential antenna feeds are stacked in series into one summing node, so the array
combines without a Wilkinson tree and without an amplifier per element. Each feed has a
balanced-impedance phase shifter: an NMOS crossover switch that adds 180°, and a bank of switched
cap_cmim units across its stack-side port, which a shunt inductor resonates at mid-code. A centre-tapped
balun turns the stack into 50 Ω single-ended, and one cascode npn13G2 LNA with a power-down bias mirror
drives the output. A sequencer steps a fixed table of eight beam states over ±45° per burst and wakes the
LNA four clock cycles ahead of the first state.

Block diagram
-------------

::

               feed line        shifter_array (drawn core)
    antenna 1 ──[Q 30]──[crossover 1]──┬─[bank 1]─┬─[83 pH]───┐ top ──[338 pH]──┐
    antenna 2 ──[Q 30]──[crossover 2]──┼─[bank 2]─┼─[71 pH]───┤ A                │
    antenna 3 ──[Q 30]──[crossover 3]──┼─[bank 3]─┼─[71 pH]───┤ B (virtual gnd)  │ balun, MIM
    antenna 4 ──[Q 30]──[crossover 4]──┴─[bank 4]─┴─[83 pH]───┤ C                │ across its primary
                                                              ┘ bottom ─[338 pH]─┘
                                                                                │
                                 lna_en ──> lna_bias ──> lna (cascode npn13G2) ──> rfout, 50 Ω
    clk, rst_n, start, dwell ──> beam_sequencer ──> flip[4:1], code[4:1][4:0], lna_en, beam, sample, busy

The shunt inductors have a Q of 15, and the feed lines and balun a Q of 30. They are lumped models outside
the drawn core, since the kit has no inductor model. Each shunt inductor is modelled as a one-turn
TopMetal2 square of 61 µm with a 10 µm lead from its landing, and carries that lead's inductance and
resistance and 10.6 fF to substrate at each end. The 338 pH on each stack end is the stack's own series
inductance from the drawn core, which with a MIM across the balun's primary matches the stack to the
primary. The primary's windings hold the stack at vss through the centre tap, so every switch source and
drain sits at 0 V and every gate sees the full 1.2 V drive, within a burst too.

Ports and supplies
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - a1p, a1n … a4p, a4n
     - in
     - differential antenna feeds, 50 Ω, DC at vss through the core
   * - rfout
     - out
     - 50 Ω single-ended RF output, AC coupled
   * - flip1 … flip4
     - in
     - 1.2 V logic, 1 adds 180° to the element
   * - code1_0 … code4_4
     - in
     - 1.2 V logic, 5-bit bank code per element, bit 0 the LSB, 16 is mid-code
   * - lna_en
     - in
     - 1.2 V logic, 1 wakes the LNA
   * - vdd
     - supply
     - 1.2 V, switches, control buffers and logic
   * - vcc
     - supply
     - 2.5 V, LNA and its bias
   * - vss
     - ground
     -

The beam sequencer is delivered as RTL (``rtl/beam_sequencer.sv``) with the generated table:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 100 MHz
   * - rst_n
     - in
     - asynchronous on assertion, synchronous on release; every output low in reset
   * - start
     - in
     - starts a burst; ignored while ``busy``
   * - dwell[7:0]
     - in
     - cycles per state, latched at ``start``; 0 and 1 count as 2
   * - flip[3:0], code[19:0]
     - out
     - controls of elements 1 to 4 (element k at ``code[5*(k-1) +: 5]``), registered
   * - lna_en
     - out
     - high from ``start`` to the end of the burst, four cycles (40 ns) ahead of state 0
   * - beam[2:0]
     - out
     - index of the state applied
   * - sample
     - out
     - high from one cycle after each state change until the next change
   * - busy
     - out
     - high during the burst

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - vcc
     - Temperature
     - Resistors, MIM, HBT
   * - tt
     - typical
     - 1.2 V
     - 2.5 V
     - 25 °C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - 2.375 V
     - −40 °C
     - worst case (MIM +10%)
   * - ss_hot
     - slow
     - 1.08 V
     - 2.375 V
     - 105 °C
     - worst case (MIM +10%)
   * - ff_cold
     - fast
     - 1.32 V
     - 2.625 V
     - −40 °C
     - best case (MIM −10%)

The RF figures are at 12 GHz with 50 Ω antenna sources at the state's arrival angle and 50 Ω on
``rfout``. Mismatch runs 16 fixed seeds at tt. The antennas are λ/2 apart at 12 GHz. A source at angle θ
reaches element k (1 to 4) with phase −(k − 1)·180°·sin θ, so element 1 leads for positive angles.

Each block's shortest bench was also run once at five crossings of these ranges (slow MOS cold at the
high supplies, fast MOS hot at the low supplies, each MOS corner against the other passive and HBT corner,
and fast MOS hot at the high supplies) by ``make crossed-corners``, outside CI, and every row held there
(``doc/crossed_corners.md``).

Power-up
~~~~~~~~

The isolbox rings of the core reach vdd through their rhigh, over about a microsecond after the supplies
rise, and until then the crossover wells and the banks' junctions sit away from their levels. Keep the
first ``start`` at least 0.53 µs after the supplies are up. In ``make power-up`` on revision c289a3a
(``doc/power_up.md``) a burst whose ``start`` came 0.53 µs after the supplies began a 1 ns rise met both
``sampled`` rows at every corner (loss within 7 dB and every element within 2° of its settled phase while
``sample`` is high, worst 1.45° at ss_cold), and one at 0.28 µs missed them at ss_cold (3.46°). With a
1 µs rise, a ``start`` at 1.53 µs met them at ss_cold.

Beam table
----------

The eight states are evenly spaced in sin θ over ±45°. The table is computed once at tt by
``tools/beam_table.py`` from the drawn slice's extracted admittances and held fixed at every corner, so every
phase figure is untrimmed. It is generated into ``rtl/beam_table.svh`` and ``spice/beam_table.spice``.

.. list-table::
   :header-rows: 1

   * - State
     - Arrival angle
     - Flips, elements 1 to 4
     - Codes, elements 1 to 4
   * - 0
     - −45.0°
     - 0 0 1 1
     - 12 0 31 16
   * - 1
     - −30.3°
     - 0 0 1 1
     - 25 3 26 5
   * - 2
     - −17.6°
     - 0 1 1 0
     - 15 31 0 13
   * - 3
     - −5.8°
     - 0 1 0 1
     - 8 12 16 20
   * - 4
     - +5.8°
     - 1 0 1 0
     - 20 16 12 8
   * - 5
     - +17.6°
     - 0 1 1 0
     - 13 0 31 15
   * - 6
     - +30.3°
     - 1 1 0 0
     - 5 26 3 25
   * - 7
     - +45.0°
     - 1 1 0 0
     - 16 31 0 12

Results
-------

The table below holds every row of both sign-off configurations (``signoff/pewsteer.toml``, kind models,
and ``signoff/shifter_array.toml``, the drawn core, kind analog) with the worst value over the corners,
or over the 16 mismatch samples, from the ``make check`` run of revision ac57818. "From" says what was simulated. The full-chain rows use
the drawn core from its own extraction (capacitance only, with the wiring resistance and loop inductance of
its RF paths estimated from the drawn shapes) with the schematic LNA, bias and kit buffers and the lumped passives. The model rows come from the real-number model. Stretch rows gate nothing.

.. include:: results.rst

The core configuration also passes DRC with the kit's KLayout deck (zero errors). signoff's own LVS
refuses the isolboxes of the schematic, which its device list lacks, so the kit's KLayout LVS deck stands
in (``make lvs-core``) and reports a match. That item stays open in ``signoff/pending`` with a
``tool:`` reason. Four planted faults are caught, one in the logic (the wake lead one cycle short), two in
the circuits (slice 3's flip lines swapped in the top, and the LNA's degeneration inductor ten times too
large, which takes the model's gain below 3 dB) and one in the layout (two crossover rows swapped, caught by
the stand-in LVS). A fifth case puts about 2 pF across slice 2's port in the top only, and the model's
agreement must then fail (review finding R6).

Active power
~~~~~~~~~~~~

The active power is the mean of the vcc and vdd power over the eight sample windows of the burst bench,
12.61 mW at tt. The sequencer draws no supply current in ngspice's d_cosim, so its power comes from the
flow's report at 100 MHz and the typical Liberty, 0.66 mW, with 0.1 transitions per cycle on every
input. That figure is an estimate and not a simulated activity. The goal
``active_power_with_logic_mw`` adds the two, 13.27 mW against the 20 mW limit.

Bursts
~~~~~~

The ``sampled`` rows run each element alone through a burst of the sequencer from the reset words at
dwell 2, and compare every 1 ns of each sample window with the same state held from its own operating
point. The balun's primary holds the stack at vss, so the stack stood within 0.4 mV of vss whenever
``sample`` rose, the passive loss while sampled was at most 5.92 dB (ss_hot) and every element stayed
within 0.23° of its settled phase. About 0.2° of that is the integration's own, in the piece of each window
that holds an edge of the sequencer's clock.

Where the design misses
~~~~~~~~~~~~~~~~~~~~~~~

- **Inter-element phase.** The RMS phase error stands out of reach at 15.8° (ff_cold) and 10.5° (tt)
  against 8°. An element's phase is −atan(B/G), and the MIM corners move every cap_cmim by 10%. With the
  kit's switch the unit's on/off ratio is about 4, and the architecture's ideal-element estimate puts the
  floor at 9 to 11° at the MIM corners; under 8° needs a ratio near 6, which costs an on-state Q near 5
  and about 6.9 dB of loss at ss_hot. Three attempts are recorded in ``doc/out_of_reach/``.
- **Wiring estimates.** The wiring resistance and loop inductance of the core's RF paths, and the stack's
  series inductance, are estimates from the drawn shapes. signoff's core configuration takes the
  extraction only with its inductors shorted, so its ``core_passive_loss`` (6.49 dB at ss_hot) leaves the
  inductance out; the models configuration holds the same 7 dB on the netlist with it
  (``core_loss_with_inductance``, 6.04 dB). The runs with every estimated inductance at 0.7 and 1.3 times
  are in ``doc/failures.md``.
- **Stability.** The LNA's stability factor reads 1.17 at ss_cold over 0.1 to 200 GHz, above the row's 1
  but under the 1.2 that the architecture budgets (schematic LNA).
- **Beams at the corners.** The function rows judge state 5 in the burst bench. The model's angle sweeps
  (``doc/model_sweeps.md``, run on the released design and not again on this core) judge every state: at ss_hot states 0, 3, 4 and 7, and at ff_cold states 1 and
  6, beat their neighbours at their own angle by 0.75 to 0.99 dB rather than 1 dB. The beam peaks of the
  ±45° states lie near ±39°.

Model
-----

``model/`` holds a real-number SystemVerilog model of the receive chain, one module a file, with complex
values as pairs of reals. It follows the series-array equations of the reference thesis (section 2.3).
Each element's 50 Ω source, feed line and slice reduce to a Norton source at the slice's stack-side port.
The four sources, the shunt inductors and summing wires (as two-ports), the balun and the LNA's input
admittance form the stack's nodal equations, and the LNA's two-port, loaded by 50 Ω, gives the output. It
gives the cascade gain of any table state at any arrival angle and simulated frequency.

The ``model`` bench builds its parameters at each corner from fresh ngspice runs of the blocks: the
extracted core with all four slices at each crossover state and code that the table uses (each slice's
4-port is cut from the core's 13-port admittance), the feed line, summing network and balun, and the LNA
with its bias as a two-port. It then runs the model in Icarus and the full-chain AC of the eight states,
which the model does not take as input, and compares the two. The model agrees with the transistors within
0.023 dB at every corner (limit 0.5 dB; the ``make check`` run of ac57818). It leaves out up to 0.30 mS of
coupling between slices and the summing network's 1.60 mS to ground.

The beam patterns and the frequency sweep below come from the model (``make sweeps``). The sweep records
every state's gain at its own angle, its selectivity over the other states and its beam peak at each
corner, and the worst-state gain from 10 to 14 GHz, in ``doc/model_sweeps.md``. The worst-state cascade
gain stays above 3 dB from 10 to 14 GHz at tt, ss_cold and ff_cold, and up to 13.75 GHz at ss_hot.

.. image:: beam_patterns.png

.. image:: gain_frequency.png

Sequencer
---------

On ``start`` the sequencer latches ``dwell``, raises ``lna_en`` and ``busy``, waits four cycles (40 ns, at
least three times the slowest measured wake of 10.9 ns), then applies states 0 to 7 for ``dwell`` cycles
each, drops ``lna_en`` and clears ``busy``. Every control output is registered. The ``sequencer`` bench
runs the RTL in Icarus around the model with tt parameters and checks every output on every cycle against
the table, the wake lead (the model must be awake in every sample window), ``sample``, ``beam`` and
``busy``, ``start`` during a burst, ``dwell`` of 0, 1, 2 and 255, a ``dwell`` change during a burst, reset
in the middle of a state and ``start`` on the cycle where ``busy`` falls. The reset test counts unknown
output bits after reset with every other input unknown and the clock running, held or unknown.

The kit's stock OpenROAD flow (``flow/run.sh``) places and routes the sequencer at 100 MHz with the slow
and fast corners, and times the routed and extracted block one corner at a time with a 5% derate:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 °C)
     - Fast (1.32 V, −40 °C)
   * - Setup slack
     - 6.89 ns
     - 7.48 ns
   * - Hold slack
     - 0.36 ns
     - 0.09 ns

It routes with no violation, with 4979 µm² of cells at 41% utilisation (the flow of the ``make check`` run of
ac57818, which also gave the slacks above).

Curves
------

.. image:: state_loss_gain.png

Passive loss and cascade gain of each beam state at every corner, from the beam and cascade benches of
the ``make check`` run of revision ac57818 (``tools/bench_plots.py``).

.. image:: noise_figure.png

Cascade noise figure of the worst state from 10 to 14 GHz at tt and ss_hot, from ``make noise-sweep``
(the noise bench's method over frequency) on the released design, not run again on this core. ngspice has no periodic noise analysis, and the figure is from
``.noise`` with the four antenna resistors at 290 K.

.. image:: wake.png

Output amplitude against its final value, and the vcc current, after ``lna_en`` rises, from the wake bench
of the ``make check`` run of revision ac57818 at every corner (``tools/bench_plots.py``).

.. image:: steer_tt.png

Output phase after the table's largest control change, one antenna at a time, from the steering bench of
the ``make check`` run of revision ac57818 at tt (``tools/plots.py``).

Layout
------

.. image:: shifter_array_layout.png

The core is drawn by ``layout/shifter_array.py`` from the kit's PCells. One slice (crossover in its
isolbox, bank in its isolbox) is drawn once and placed four times, mirrored about node B. Each bank is a
9 × 7 array of cap_cmim units with a ring of dummies, every bit placed point-symmetric about the array's
centre, and each unit has its own switch segment under its capacitor. The bank is turned a quarter in its
slice: TopMetal1 strips over its columns (sp) and a TopMetal2 sheet over the whole array (sn) run into a
manifold of both top metals along the array's long side, whose 60 µm landing at the core's right edge
takes the shunt inductor's lead. Both isolbox rings reach vdd through an rhigh. The extraction is
capacitance only; the wiring resistance and the loop inductance of every RF path are estimates from the
drawn shapes, which the extraction step puts into the simulated netlist (the resistance at each corner's
wiring values, the inductance with the couplings of each slice's branches). The series loop between a
bank's units and its port is 2.96 pH. The core measures 900 by 182 µm (163,870 µm²).
