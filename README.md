# Pewsteer

Pewsteer is a four-element 12 GHz receive beamformer IP for the IHP SG13G2 die of an industrial radar
sensor. The four differential antenna feeds are stacked in series into one summing node, so the array
combines without a Wilkinson tree and without a per-element amplifier. Each feed has a balanced-impedance
phase shifter: an NMOS crossover switch that adds 180°, and a switched cap_cmim bank across the stack-side
port that a shunt inductor resonates. A centre-tapped balun turns the stack into 50 Ω single-ended, and one
cascode npn13G2 LNA with a power-down bias mirror drives the output. A SystemVerilog sequencer steps a fixed
table of eight beam states over ±45° per burst and wakes the LNA four cycles ahead of them.

```
            feed line         shifter_array (drawn core)
 antenna 1 ──[Q 30]──[crossover 1]──┬─[bank 1]─┬─[104 pH, Q 15]──┐ top ──[40 pH]──┐
 antenna 2 ──[Q 30]──[crossover 2]──┼─[bank 2]─┼─[87 pH, Q 15]───┤ A               │
 antenna 3 ──[Q 30]──[crossover 3]──┼─[bank 3]─┼─[87 pH, Q 15]───┤ B (virtual gnd) │ balun 1.5:1
 antenna 4 ──[Q 30]──[crossover 4]──┴─[bank 4]─┴─[104 pH, Q 15]──┤ C               │ (about 110 Ω : 50 Ω,
                                                                 ┘ bottom ─[40 pH]─┘  centre tap to vss)
                                                                                   │
                                  lna_en ──> lna_bias ──> lna (cascode npn13G2) ──> rfout, 50 Ω
 clk, rst_n, start ──> beam_sequencer ──> flip[4:1], code[4:1][4:0], lna_en, beam, sample
```

## Results

Every figure below comes from one run of `make signoff` (both configurations, `signoff run` on each) on
this revision. Every full-chain bench simulates the drawn core from its own extraction (capacitance only)
with the schematic LNA, bias and kit buffers and the lumped passives. "Worst" is the worst of tt, ss_cold,
ss_hot and ff_cold, or of the 16 mismatch samples at tt.

| Row | Limit | Worst | Where | Best | State |
| --- | --- | --- | --- | --- | --- |
| Passive loss, worst state | at most 7 dB (stretch 6) | 6.42 dB | ss_hot | 5.81 dB at ff_cold | met, stretch missed |
| Inter-element phase error, RMS over pairs and states | at most 8° | 14.42° | ss_hot | 10.62° at tt | **out of reach**, pending |
| Cascade gain, worst state | at least 3 dB | 8.87 dB | ss_hot | 13.90 dB at ff_cold | met |
| Cascade noise figure, worst state | at most 12.5 dB | 8.46 dB | ss_hot | 5.11 dB at ff_cold | met |
| Cascade input P1dB (stretch) | at least −15 dBm | −8.58 dBm | ff_cold | −5.22 dBm at ss_hot | met |
| Enable to gain within 1 dB of final | at most 100 ns | 10.92 ns | ss_cold | 6.67 ns at ff_cold | met |
| Beam-state change to phase within 2° | at most 10 ns | 4.33 ns | ss_hot | 2.76 ns at ff_cold | met |
| Active power at tt | at most 20 mW | 12.60 mW | tt | | met |
| Burst selectivity at tt (`function_typical`) | at least 1 dB | 1.54 dB | tt | | met |
| Burst selectivity at every corner (`function`) | at least 1 dB | 1.25 dB | ss_cold | 2.19 dB at ff_cold | met |
| LNA stability factor μ, 0.1 to 40 GHz | at least 1 | 1.530 | ss_hot | 1.658 at ff_cold | met |
| Phase error with mismatch, 16 samples at tt | at most 8° | 10.64° | sample 12 | 10.61° | **out of reach**, pending |
| Passive loss with mismatch, 16 samples at tt | at most 7 dB | 6.34 dB | sample 10 | 5.83 dB | met |
| Model agreement and model gain | at most 0.5 dB, at least 3 dB | | | | not built, pending |
| Sequencer bench, reset test, flow slack and routing | | | | | not built, pending |
| Crossover on-resistance (project row, review R2) | at most 8 Ω | 6.67 Ω | ss_hot | 3.76 Ω at ff_cold | met, schematic leaf |
| Crossover gate feeds at the core (project row, review R5) | at most 10 mV | 0.025 mV | ff_cold | | met |
| HBT collector-emitter voltage (project row) | at most 1.6 V | 1.31 V | ff_cold | 1.20 V at ss_hot | met |

The core's own configuration (`signoff/shifter_array.toml`, kind analog) gives, from the same run:

| Row | Limit | Worst | Where | Best | State |
| --- | --- | --- | --- | --- | --- |
| DRC, kit deck with the extra rules | no error | 0 | | | met |
| LVS | a match | refused by the tool | | | pending, `tool:` row; the kit's deck matches (`make lvs-core`) |
| Core passive loss into 50 Ω (`core_passive_loss`) | at most 7 dB | 6.86 dB | ss_hot | 5.22 dB at ff_cold | met |
| Capacitance of A and of C to ground (project rows, review R19) | at most 264 fF | 290.5 fF | ss_hot | 264.5 fF at ff_cold | **missed**, pending |
| Mirror-slice spread of phase and gain at equal codes (project rows, R19) | at most 2°, 0.2 dB | 0°, 0 dB | | | met |

The active power is the mean of the vcc and vdd supply power over the eight sample windows. It does not
include the sequencer's logic, which draws nothing in d_cosim and has no flow report yet, nor the
switching energy at the state changes, which fall between the windows. The noise figure is from
`.noise`, with the four antenna resistors at 290 K. With `lna_en` low the wake bench reads a vcc current
of 0.04 to 0.15 nA and a gain 69 to 78 dB below the on-state gain over the corners. The burst bench fails unless
the vcc current of its first sample window is within 2% of that of the last, and it read 1.0003 to 1.0006.
The mirror-slice spread is exactly zero because one slice cell is placed four times and mirrored, so the
extraction gives the four slices the same parasitics. The row is there to catch a layout that breaks that.

Other figures at tt from the schematic leaf, by `signoff sim` of the bank_admittance bench: bank range
±59.6 mS with a 3.99 mS LSB (±65.5 mS at ss_hot, ±53.0 mS at ff_cold), unit on/off ratio 4.0 (3.8 at
ff_cold), least on-state Q 15.0 (9.6 at ss_hot). `make review-feeds` was run on the first cut's schematic
only (worst loss 5.14 to 5.24 dB at ss_cold with the crossover feeds at 2 to 12 kΩ) and not again.

![Beam states](doc/beam_patterns.png)

![Steering](doc/steer_tt.png)

Both plots are made by `tools/plots.py` (it needs matplotlib, which CI does not install): the beam states
from the extracted slice's admittances and the schematic LNA at tt, composed as the table search composes
them, and the steering curves from the steering bench's records of the sign-off run above at tt.

The phase row is the RMS over all three adjacent element pairs and all eight states of the inter-element
phase error (`beam.phase_rms_deg`). The least-squares slope of the element phases, which hides symmetric
errors, is printed for information as `beam.slope_rms_deg`.

### Where the design misses

- **Phase.** The row stands out of reach at 14.4° (ss_hot) and 10.6° (tt). The ±17.6° and ±45° states
  need about ±64° from the inner elements, and an element reaches −atan(B/G) with G the source and its
  losses. A wider bank reaches further at tt but brings more mid-code MIM capacitance, whose 10% corner
  shift then moves every element. The architecture's ideal-element estimate puts the floor at 9 to 11°
  for a unit on/off ratio near 3, and 8° needs a ratio near 6, which with the kit's switch means an
  on-state Q near 5 and about 6.9 dB of loss at ss_hot. The three attempts are in `doc/failures.md`.
  `python3 tools/beam_table.py --sensitivity` gives each element's phase change from MIM −10% to +10% at
  tt MOS for the committed table:

  | State | Angle | Codes | Change of elements 1 to 4, deg | Pair RMS at MIM −10%, typical, +10%, deg |
  | --- | --- | --- | --- | --- |
  | 0 | -45.0° | 15 0 31 14 | -15.7 +12.8 -5.1 -20.7 | 19.3 / 14.2 / 17.1 |
  | 1 | -30.3° | 30 8 22 2 | -15.4 -9.0 -23.2 -0.6 | 10.2 / 3.1 / 7.2 |
  | 2 | -17.6° | 14 31 0 15 | -20.7 -5.1 +12.8 -15.7 | 17.9 / 12.5 / 15.7 |
  | 3 | -5.8° | 1 9 19 31 | -3.6 -12.1 -12.3 -4.3 | 9.3 / 10.7 / 12.9 |
  | 4 | +5.8° | 31 19 9 1 | -4.3 -12.3 -12.1 -3.6 | 9.3 / 10.7 / 12.9 |
  | 5 | +17.6° | 15 0 31 14 | -15.7 +12.8 -5.1 -20.7 | 17.9 / 12.5 / 15.7 |
  | 6 | +30.3° | 2 22 8 30 | -0.6 -23.2 -9.0 -15.4 | 10.2 / 3.1 / 7.2 |
  | 7 | +45.0° | 14 31 0 15 | -20.7 -5.1 +12.8 -15.7 | 19.3 / 14.2 / 17.1 |
  | all | | | | 14.88 (bcs), 10.99 (typ), 13.78 (wcs) deg |

  The four slices are drawn alike, and the smaller inner inductors take up what A and C add. That offset
  holds at both MIM corners: at mid-code the outer element leads the inner one by 2.3°, 0.7° and −0.6° at
  MIM −10%, typical and +10%. The corner error comes from the codes instead, since each element's MIM
  susceptance, and so its shift, grows with its code.

- **Capacitance of A and C.** The extracted core carries 264 to 291 fF on A and on C against the 264 fF
  of its project row (164 fF on the schematic with estimated wire loads, plus the 100 fF budget). The
  extraction puts 110 fF of wiring between A and the substrate, and a run with the dummy units left out
  read 22 fF less. The inner inductors are tuned on the extracted slice, and the loss rows are met, but
  the row is open.
- **Core loss into 50 Ω.** `core_passive_loss` holds at ss_hot with 0.14 dB of margin. Into 50 Ω the
  stack's match at ss_hot is worse than into the LNA, whose input falls to about 34 Ω there, so the same
  core loses 6.86 dB into 50 Ω and 6.42 dB into the LNA.
- **Loss budget.** The full chain loses 6.42 dB at ss_hot on the extracted core, within the 6.5 dB that the
  architecture allows after extraction, and about 0.5 dB more than attempt 3 lost on the schematic
  (5.95 dB, `doc/failures.md`), with the inductors tuned again on the extracted slice. The drawn slice carries about 240 fF more across its
  port and 1.5 mS more loss at mid-code. The largest new capacitances in the extraction are the Metal1
  couplings between the fingers of the switches: 122 fF across the MSB switch of each bank and 40 fF
  across each crossover device.

## Blocks

| Block | File | Kind |
| --- | --- | --- |
| crossover_switch | `xschem/crossover_switch.sch` | leaf, four 264 µm sg13_lv_nmos in an isolbox, 3.3 kΩ rppd gate feeds |
| capacitor_bank | `xschem/capacitor_bank.sch` | leaf, 31 cap_cmim units of 6.8 µm (about 70 fF), one switch per bit, in an isolbox |
| lna | `xschem/lna.sch` | leaf, cascode npn13G2 with emitter degeneration, tuned load, 50 Ω match |
| lna_bias | `xschem/lna_bias.sch` | leaf, resistor-referenced mirror; an sg13_hv_nmos from 1.2 V logic drives an sg13_hv_pmos that cuts the reference in sleep; cascode base near 2.07 V |
| phase_shifter | `spice/phase_shifter.spice` | crossover on the antenna side, bank across the stack side |
| shifter_array | `spice/shifter_array.spice`, `layout/shifter_array.py` | the core, four slices in series, drawn |
| summing_network | `spice/summing_network.spice`, `spice/shunt_inductances.spice` | shunt inductors across the stack nodes and the summing wires of the stack ends |
| pewsteer | `spice/pewsteer.spice` | top, with a kit buffer (sg13g2_buf_4) on every control line and a kit inverter (sg13g2_inv_4) per flip_b |
| shunt_inductor, balun | `spice/shunt_inductor.spice`, `spice/balun.spice` | lumped models (the kit has no inductor model) |
| feed_line | `spice/feed_line.spice` | board line, lumped, 50 Ω and 60°, 370 Ω common-mode path |
| beam_sequencer | `rtl/beam_sequencer.sv` | 100 MHz sequencer holding the generated table, 4-cycle wake lead |

The antenna ports are IP ports. Pads and ESD at the die edge are not part of this IP and are not simulated.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| a1p, a1n … a4p, a4n | in | differential antenna feeds, 50 Ω, DC at vss through the core |
| rfout | out | 50 Ω single-ended RF output, AC coupled |
| flip1 … flip4 | in | 1.2 V logic, 1 adds 180° to the element |
| code1_0 … code4_4 | in | 1.2 V logic, 5-bit bank code per element, bit 0 the LSB, 16 is mid-code |
| lna_en | in | 1.2 V logic, 1 wakes the LNA |
| vdd | supply | 1.2 V, switches, buffers and logic |
| vcc | supply | 2.5 V, LNA |
| vss | ground | |

## Beam table

`tools/beam_table.py` (`make table`) extracts the Y-parameters of the drawn slice at every flip and code
(from `build/pex/phase_shifter.spice`, the slice alone as drawn and extracted), of the feed line and of
the balun, and the LNA input admittance, from ngspice at tt with typical MIM. It composes them with nodal
analysis in numpy, with the shunt inductors and the summing wires of the stack ends, and searches every
flip pattern with codes on elements 1 and 4 and on 2 and 3 within 4 codes of equal and opposite. For each
state it keeps, among the patterns within 0.15 dB of the least loss, the one with the least pair error.
A direct AC run of the beam bench on the extracted core at tt then confirms the chosen states. It writes
`rtl/beam_table.svh` and `spice/beam_table.spice`, both committed and marked as generated.
`tests/test_table.py` fails when the committed table differs from a fresh one.

`--tune` prints the shunt inductances that resonate mid-code and align inner and outer elements, and the
values 12% above them that balance the MIM corners, which the design uses. `--sensitivity` prints the
table above, and `--budget` the loss of the committed table with one mechanism taken out at a time.

The summing wires carry a lumped estimate because the extraction has no inductance. The balun lands at
the left end of the end bars, and the crossover and the bank hang on them 30 and 84 µm further on, so
57 µm of TopMetal2 at 0.7 nH/mm (40 pH) is placed between each stack end and the balun. The balun's
primary halves are 40 pH short of their first-cut value, so the two together keep the primary.

## Running

The sign-off tool `signoff` is needed. Its last line is the verdict, and only SIGNOFF PASS is signed off;
this revision ends in SIGNOFF OPEN for both configurations, with every open item in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make -j8 results` | builds everything, runs every bench of both configurations at tt side by side and prints their rows |
| `make check` | the same build, the unit tests (`pytest`), then `signoff run` on both configurations at once |

`make all` netlists the leaves, writes the core's LVS source, draws the core (`make layout`), extracts the
core and the slice (`make extracted`, Magic with the isolboxes added and the fingers joined by
`layout/extracted_netlist.py`) and builds the sequencer for d_cosim. `make lvs-core` runs the kit's
KLayout LVS deck on the core. `make table` regenerates the beam table, and `make review-feeds` runs the
beam bench at ss_cold on the schematic with the crossover feeds at 2, 3.3, 6.5 and 12 kΩ.
`.ci/run` installs what it uses and calls `make check`.

## CPU time

CPU time of each bench at ss_hot, from `signoff sim BENCH --corner ss_hot` with all thirteen benches
started at once on 8 cores, against its `minutes` budget. The whole `make signoff` of both
configurations, with both planted faults, took 3.5 minutes of wall time on 8 cores, and `.ci/run` on a
clean clone took 6.9 and 7.1 minutes of wall time in two runs, 1.4 to 1.7 of them for the unit tests.

| Bench | Budget, min | ss_hot CPU, s |
| --- | --- | --- |
| beam (8 states x 5 drives) | 2 | 24 |
| cascade | 2 | 11 |
| noise | 2 | 16 |
| stability | 1 | 1 |
| hbt_voltage | 1 | 1 |
| wake | 4 | 47 |
| steer (four transients, one antenna each) | 3 | 57 |
| p1db | 4 | 54 |
| burst | 12 | 124 |
| crossover_ron, gate_levels | 1 | 1, 7 |
| core, core_caps (core configuration) | 2, 1 | 8, 6 |

The burst bench takes a fifth of its budget now: the wake lead is 4 cycles, the record starts at the
first state change, its stop time follows the cycle count, and a charge tolerance of 1e-13 lets the 6 ps
step limit govern where the XSPICE bridges held the step near 3.7 ps.

## Drawn core

![Drawn core](doc/shifter_array_layout.png)

The core (`shifter_array`) is drawn by `layout/shifter_array.py` from the kit's PCells (`make layout`,
which writes `build/gds/shifter_array.gds` and regenerates the picture above). One slice is drawn once
and placed four times. Slices 1 and 3 have their switch side (sn) at the top, and slices 2 and 4 are their
mirror images, so the layout is symmetric about node B. Each slice holds the crossover in its isolbox on the
antenna side and the bank behind it: a 9 x 7 array of cap_cmim units at a 10 µm pitch, whose outer ring
and core corners are dummies, and the five bit switches in a second isolbox. Every bit is placed point
symmetric about the array's centre, so its centroid is the centre. The summing nodes are TopMetal2 bars
where the slices meet, and each slice carries the stack current 124 µm from one bar centre to the next.

| Check | How | State |
| --- | --- | --- |
| DRC, kit deck with the extra rules | `signoff run signoff/shifter_array.toml --only drawn` | zero errors |
| Extraction | `make extracted`: Magic, capacitance only, the isolboxes added as in the schematic, fingers joined, resistor bodies dropped | matches the schematic, 3.60 pF of wiring |
| LVS | signoff | refuses the schematic's isolboxes, a fault of the tool |
| LVS stand-in | `make lvs-core`: the kit's KLayout deck in deep mode | match |

The dummy units have Metal5 and TopMetal1 plates tied to p but no MIM layer, because the kit's LVS deck
keeps a shorted cap_cmim as a device. That deck connects an isolbox's n-ring only to its nBuLay, so the
stand-in compares each ring as a net of its own, and the ring's tie to the well is not checked by any LVS.
The isolbox sizes in the two leaf schematics are the drawn ones (36.1 x 35.1 µm and 60.7 x 30.4 µm).

## Not built yet

The real-number model and its bench, the sequencer bench, its reset test and its flow, the second planted
circuit fault (one that moves a figure of the model), and the planted fault of the logic. Each stands in
`signoff/pending`.
