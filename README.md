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

RESULTS_TABLE

The phase row is defined as the RMS over all three adjacent element pairs and all eight states of the
inter-element phase error (`beam.phase_rms_deg`). The least-squares slope of the element phases, which
hides symmetric errors, is printed for information as `beam.slope_rms_deg`.

### Where the first cut misses

- **Phase.** The ±17.6° and ±45° states need about ±63.6° from the inner elements. An element's phase is
  −atan(B/G), and G is the 20 mS source plus about 12 mS of inductor and bank loss, so the ±42 mS bank
  reaches about ±54°. Those four states keep 18 to 20° of pair error, and the MIM corners add about 9°
  to the others. A wider bank adds capacitance, a smaller inductor and more loss, so G grows with the
  range. The row stays pending.
- **Loss budget.** `python3 tools/beam_table.py --budget` takes one loss mechanism out of the composed
  chain at a time (tt, worst state, table as committed):

  LOSS_BUDGET

  The shunt inductors cost 0.92 dB against a budget line of 0.85 dB, because the wider bank needs
  129 pH instead of 210 to 230 pH. The remainder (crossovers, banks, gate feeds and the amplitude taper
  of the table) is about 3.2 dB against 2.2 dB for those four lines, which misses by more than 0.5 dB.
  The common-mode line costs 0.22 dB against 0.8 dB, because the balun's centre-tapped primary holds
  the stack ends low for common mode.
- **Steering.** The slowest element settles in STEER_TT ns at tt against a budget of 6 ns (limit 10 ns).

## Blocks

| Block | File | Kind |
| --- | --- | --- |
| crossover_switch | `xschem/crossover_switch.sch` | leaf, four 264 µm sg13_lv_nmos in an isolbox, 6.5 kΩ rppd gate feeds |
| capacitor_bank | `xschem/capacitor_bank.sch` | leaf, 31 cap_cmim units of 53 fF, one switch per bit, in an isolbox |
| lna | `xschem/lna.sch` | leaf, cascode npn13G2 with emitter degeneration, tuned load, 50 Ω match |
| lna_bias | `xschem/lna_bias.sch` | leaf, resistor-referenced mirror, reference cut by a pmos switch in sleep |
| phase_shifter | `spice/phase_shifter.spice` | crossover on the antenna side, bank across the stack side |
| shifter_array | `spice/shifter_array.spice` | the core, four slices in series with estimated wire loads |
| pewsteer | `spice/pewsteer.spice` | top, with a kit buffer on every control line and a kit inverter per flip_b |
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
confirms the chosen states (the two agree within 0.1 dB). It writes `rtl/beam_table.svh` and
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
table, `make review-feeds` runs the beam bench at ss_cold with the crossover feeds at 2, 6.5 and 12 kΩ.

## CPU time

CPU_TABLE

## Not built yet

The real-number model and its bench, the sequencer bench, its reset test and its flow, the drawn core with
its analog configuration, and the planted faults of the layout, the model and the logic. Each stands in
`signoff/pending`.
