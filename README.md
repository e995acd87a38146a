# Pewsteer

Pewsteer is a four-element 12 GHz receive beamformer IP for the IHP SG13G2 die of an industrial radar
sensor. The four differential antenna feeds are stacked in series into one summing node, so the array
combines without a Wilkinson tree and without a per-element amplifier. Each feed has a balanced-impedance
phase shifter: an NMOS crossover switch that adds 180°, and a switched cap_cmim bank across the stack-side
port that a shunt inductor resonates at mid-code. A centre-tapped balun turns the stack into 50 Ω
single-ended, and one cascode npn13G2 LNA with a power-down bias mirror drives the output. A SystemVerilog
sequencer steps a fixed table of eight beam states over ±45° per burst and wakes the LNA ahead of them.

```
            feed line         shifter_array (core)
 antenna 1 ──[Q 30]──[crossover 1]──┬─[bank 1]─┬─[129 pH, Q 15]──┐ top
 antenna 2 ──[Q 30]──[crossover 2]──┼─[bank 2]─┼─[109 pH, Q 15]──┤ A
 antenna 3 ──[Q 30]──[crossover 3]──┼─[bank 3]─┼─[109 pH, Q 15]──┤ B (virtual ground)
 antenna 4 ──[Q 30]──[crossover 4]──┴─[bank 4]─┴─[129 pH, Q 15]──┤ C
                                                                 ┘ bottom
                       balun 1.5:1 (about 110 Ω : 50 Ω, Q 30, centre tap to vss)
                                        │
               lna_en ──> lna_bias ──> lna (cascode npn13G2) ──> rfout, 50 Ω
 clk, rst_n, start ──> beam_sequencer ──> flip[4:1], code[4:1][4:0], lna_en, beam, sample
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from the run
`signoff run signoff/pewsteer.toml` made for this revision. "Worst" is the worst corner of
tt, ss_cold, ss_hot and ff_cold, or the worst of the 16 mismatch samples at tt.

| Row | Limit | Worst | Where | Best | State |
| --- | --- | --- | --- | --- | --- |
| Passive loss, worst state | at most 7 dB (stretch 6) | 5.50 dB | ss_hot | 5.19 dB at tt | met, stretch met |
| Inter-element phase error, RMS over pairs and states | at most 8° | 17.64° | ff_cold | 12.62° at tt | **missed**, pending |
| Cascade gain, worst state | at least 3 dB | 9.62 dB | ss_hot | 14.16 dB at ff_cold | met |
| Cascade noise figure, worst state | at most 12.5 dB | 7.41 dB | ss_hot | 4.60 dB | met |
| Cascade input P1dB (stretch) | at least −15 dBm | −6.56 dBm | ff_cold | −3.93 dBm | met |
| Enable to gain within 1 dB of final | at most 100 ns | 12.75 ns | ss_cold | 7.67 ns | met |
| Beam-state change to phase within 2° | at most 10 ns | 3.61 ns | ss_cold | 2.39 ns | met |
| Active power at tt | at most 20 mW | 12.38 mW | tt | | met |
| Burst selectivity at tt (`function_typical`) | at least 1 dB | 1.69 dB | tt | | met |
| Burst selectivity at every corner (`function`) | at least 1 dB | 1.38 dB | ss_hot | 1.69 dB at tt | met |
| LNA stability factor μ, 0.1 to 40 GHz | at least 1 | 1.530 | ss_hot | 1.658 at ff_cold | met |
| Phase error with mismatch, 16 samples at tt | at most 8° | 12.64° | sample 11 | 12.61° | **missed**, pending |
| Passive loss with mismatch, 16 samples at tt | at most 7 dB | 5.40 dB | sample 16 | 5.05 dB | met |
| Model agreement and model gain | at most 0.5 dB, at least 3 dB | | | | not built, pending |
| Sequencer bench, reset test, flow slack and routing | | | | | not built, pending |
| Crossover on-resistance (project row, review R2) | at most 8 Ω | 6.67 Ω | ss_hot | 3.76 Ω | met |
| Crossover gate levels (project row, review R5) | at most 10 mV | 0.15 mV | ff_cold | | met |

The active power is the mean of the vcc and vdd supply power over the eight sample windows. It does not
include the sequencer's logic, which draws nothing in d_cosim and has no flow report yet, nor the
switching energy at the state changes, which fall between the windows (about 0.3 mW by a CV² estimate).
The noise figure is from `.noise`, with the four antenna resistors at 290 K. With `lna_en` low, the wake
bench read a vcc current below 0.3 nA and a gain 69 to 77 dB below the on-state gain at every corner; the
bench fails above 5 uA or below 20 dB.

Other figures at tt from the same schematic, by `signoff sim` of the node_caps and bank_admittance benches:
capacitance of node A and node C to ground 164 fF (184 fF at ss_hot) and of node B 580 fF; bank range
±41.8 mS with a 2.80 mS LSB (±37.0 mS at ff_cold); least on-state bank Q 19.9 (12.7 at ss_hot). `make review-feeds` at ss_cold gave a worst loss of
5.24, 5.20, 5.16 and 5.14 dB and a pair RMS of 15.2 to 15.4° with the crossover feeds at 2, 3.3 (as
designed), 6.5 and 12 kΩ.

![Beam states](doc/beam_patterns.png)

![Steering](doc/steer_tt.png)

Both plots are made by `tools/plots.py`: the beam states from the schematic block admittances at tt,
composed as the table search composes them, and the steering curves from the steering bench's records of
the last sign-off run at tt.

The phase row is defined as the RMS over all three adjacent element pairs and all eight states of the
inter-element phase error (`beam.phase_rms_deg`). The least-squares slope of the element phases, which
hides symmetric errors, is printed for information as `beam.slope_rms_deg`.

### Where the first cut misses

- **Phase.** The ±17.6° and ±45° states need about ±63.6° from the inner elements. An element's phase is
  −atan(B/G), and G is the 20 mS source plus about 12 mS of inductor and bank loss, so the ±42 mS bank
  reaches about ±54°. Those four states keep 17 to 19° of pair error, and the MIM corners add about 9°
  to the others. A wider bank adds capacitance, a smaller inductor and more loss, so G grows with the
  range. The row stays pending.
- **Loss budget.** `python3 tools/beam_table.py --budget` takes one loss mechanism out of the composed
  chain at a time (tt, worst state, table as committed):

  | Part taken out | Worst-state loss, dB | Share, dB | Budget line, dB |
  | --- | --- | --- | --- |
  | nothing (as designed) | 5.13 | | 5.0 in all (at ss_hot) |
  | shunt inductor loss | 4.21 | 0.91 | 0.85 |
  | feed-line loss | 4.78 | 0.35 | 0.3 |
  | common-mode path of the feed lines | 4.91 | 0.22 | 0.8 |
  | balun loss | 4.76 | 0.37 | 0.8 with the match |
  | LNA input mismatch | 5.09 | 0.04 | |

  The shunt inductors cost 0.91 dB against a budget line of 0.85 dB, because the wider bank needs
  129 pH instead of 210 to 230 pH. The remainder (crossovers, banks, gate feeds and the amplitude taper
  of the table) is about 3.2 dB against 2.2 dB for those four lines, which misses by more than 0.5 dB.
  The common-mode line costs 0.22 dB against 0.8 dB, because the balun's centre-tapped primary holds
  the stack ends low for common mode. At ss_hot the whole chain loses 5.50 dB against the 5.0 dB budget.
- **LNA cascode.** The cascode transistor sits at about 1.64 V collector-emitter at tt and 1.75 V at
  ff_cold, above the 1.6 V open-base rating of the model card. Its base is held by 20 Ω and 1 pF, so the
  open-base rating is not the one that applies, but the margin is not shown by any bench yet.

## Blocks

| Block | File | Kind |
| --- | --- | --- |
| crossover_switch | `xschem/crossover_switch.sch` | leaf, four 264 µm sg13_lv_nmos in an isolbox, 3.3 kΩ rppd gate feeds |
| capacitor_bank | `xschem/capacitor_bank.sch` | leaf, 31 cap_cmim units of 53 fF, one switch per bit, in an isolbox |
| lna | `xschem/lna.sch` | leaf, cascode npn13G2 with emitter degeneration, tuned load, 50 Ω match |
| lna_bias | `xschem/lna_bias.sch` | leaf, resistor-referenced mirror; an sg13_hv_nmos from 1.2 V logic drives an sg13_hv_pmos that cuts the reference in sleep |
| phase_shifter | `spice/phase_shifter.spice` | crossover on the antenna side, bank across the stack side |
| shifter_array | `spice/shifter_array.spice` | the core, four slices in series with estimated wire loads |
| pewsteer | `spice/pewsteer.spice` | top, with a kit buffer (sg13g2_buf_4) on every control line and a kit inverter (sg13g2_inv_4) per flip_b |
| shunt_inductor, balun | `spice/shunt_inductor.spice`, `spice/balun.spice` | lumped models (the kit has no inductor model) |
| feed_line | `spice/feed_line.spice` | board line, lumped, 50 Ω and 60°, 370 Ω common-mode path |
| beam_sequencer | `rtl/beam_sequencer.sv` | 100 MHz sequencer holding the generated table |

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

`tools/beam_table.py` (`make table`) extracts the Y-parameters of one slice at every flip and code, of the
feed line and of the balun, and the LNA input admittance, from ngspice at tt with each MIM corner. It
composes them with nodal analysis in numpy, searches every flip pattern with near-equal-and-opposite codes
on elements 1 and 4 and on 2 and 3, and keeps, among the tables within 1 dB of the least loss, the one
with the least pair error over the three MIM corners. A direct AC run of the beam bench at tt then
confirms the chosen states (the two agree within 0.12 dB). It writes `rtl/beam_table.svh` and
`spice/beam_table.spice`, both committed and marked as generated. `tests/test_table.py` fails when the
committed table differs from a fresh one. `--tune` prints the shunt inductances that resonate mid-code and
align inner and outer elements.

## Running

The sign-off tool `signoff` is needed. Its last line is the verdict, and only SIGNOFF PASS is signed off;
this revision ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make results` | netlists the leaves, builds the sequencer, runs every bench at tt and prints its figures |
| `make check` | the same build, the unit tests (`pytest`), then `signoff run signoff/pewsteer.toml` |

`.ci/run` installs what it uses and calls `make check`. Other targets: `make table` regenerates the beam
table, `make review-feeds` runs the beam bench at ss_cold with the crossover feeds at 2, 3.3, 6.5 and 12 kΩ.

## CPU time

Wall time of each bench at ss_hot in the last sign-off run, with all eight cores busy, against its
`minutes` budget. The same decks ran up to 1.7 times faster when the machine was quieter. The whole
`signoff run`, with its planted fault, took 21 minutes on 8 cores, and `make check` adds about 2 minutes of
unit tests, most of it the fresh beam table. `.ci/run` on a clean clone took 16 minutes of wall time in all.

| Bench | Budget, min | ss_hot, s |
| --- | --- | --- |
| beam (8 states x 5 drives) | 2 | 38 |
| cascade | 2 | 14 |
| noise | 2 | 18 |
| stability | 1 | 1 |
| wake | 4 | 116 |
| steer (four transients, one antenna each) | 3 | 152 |
| p1db | 4 | 145 |
| burst | 12 | 1027 |
| crossover_ron, gate_levels | 1 | 0, 4 |

The burst bench is over its 12-minute budget in this run, and the configuration doubles the tool's
time-outs (`patience = 2`). Half of its cost is the 29 kit buffers and inverters on the control lines.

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
| Extraction | `make extracted`: Magic, capacitance only, the isolboxes added as in the schematic | matches the schematic, 4.70 pF of wiring |
| LVS | signoff | refuses the schematic's isolboxes, a fault of the tool |
| LVS stand-in | `make lvs-core`: the kit's KLayout deck in deep mode | match |

The dummy units have Metal5 and TopMetal1 plates tied to p but no MIM layer, because the kit's LVS deck
keeps a shorted cap_cmim as a device. That deck connects an isolbox's n-ring only to its nBuLay, so the
stand-in compares each ring as a net of its own, and the ring's tie to the well is not checked by any LVS.
The isolbox sizes in the two leaf schematics are the drawn ones (36.1 x 35.1 µm and 60.7 x 30.4 µm).

## Not built yet

The real-number model and its bench, the sequencer bench, its reset test and its flow, the benches of the
core's analog configuration, the second planted circuit fault (one that moves a figure of the model), and
the planted fault of the logic. Each stands in `signoff/pending`.
