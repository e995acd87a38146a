# Design failures

Each entry is a failure met while building the circuit: what failed, its cause and its fix.

## Numeric parameters

- **Failed:** the lumped feed-line and balun models stopped ngspice with "Undefined parameter [pi]".
- **Cause:** `pi` exists in ngspice's control language but not in `.param` expressions.
- **Fix:** the models use 2π·12 GHz as a number (75.398e9), and the decks write angles with a numeric π.

## Inner and outer elements out of phase at mid-code

- **Failed:** with equal shunt inductors on all four slices, the inner elements lagged the outer ones by about 38° at mid-code, and the table search with symmetric codes could not even reach the ±5.8° states (28° pair RMS).
- **Cause:** the inner slices carry nodes A and C, whose capacitance to ground and whose common-mode load through the feed lines (370 Ω) differ from what the outer slices see at the stack ends.
- **Fix:** the inner inductors are made smaller until the inner and outer elements have the same phase at mid-code. `tools/beam_table.py --tune` computes both values from the block admittances.

## Balun ratio

- **Failed:** with a 200 Ω : 50 Ω balun, the loss-optimal inductors moved mid-code 43 mS away from resonance, so the codes reached only +0/−89 mS and the elements covered about ±32° instead of ±54°.
- **Cause:** four resonated ports, each loaded by its 20 mS source and about 12 mS of inductor and bank loss, stack up to about 110 Ω, not 200 Ω. The search detuned the elements to transform the mismatch.
- **Fix:** the balun ratio is 1.5:1 (about 110 Ω to 50 Ω), and the outer inductors resonate mid-code. The worst-state loss of the composition fell from 7.0 dB to 5.2 dB, with an ideal 50 Ω LNA input.

## Phase range of the bank

- **Failed:** the ±17.6° and ±45° states need about ±63.6° from the inner elements, but the ±42 mS bank gives at most about ±54°. Their pair RMS is 18 to 20° at tt, against 8° for the whole table.
- **Cause:** an element's phase is −atan(B/G), where G is not the 20 mS source alone but also the inductor and bank loss (about 32 mS in all). A wider bank adds capacitance at mid-code, a smaller inductor and more loss, so G grows with the range.
- **Fix:** the bank was widened and the inductors moved, in the three attempts below. The row stays out of reach.

## Phase row over the corners: three attempts

The table is searched at tt only (tt models, typical MIM) in every attempt, and each line below is the direct beam bench of the schematic (with estimated wire loads) at each corner, run through `tools/spicerun.py` on that attempt's netlists, inductors and fresh table. Loss is the worst state, phase the pair RMS over the eight states.

| Design | Loss tt / ss_cold / ss_hot / ff_cold, dB | Pair RMS tt / ss_cold / ss_hot / ff_cold, deg |
| --- | --- | --- |
| first-cut bank (5.9 µm units, ±42 mS), inductors 128.7/109.4 pH | 5.06 / 5.11 / 5.47 / 5.11 | 11.44 / 12.51 / 13.03 / 19.25 |
| 1: 6.8 µm units, switch scaled to 8 fingers a unit, 102.4/89.6 pH | 5.43 / 5.66 / 6.02 / 5.63 | 9.01 / 12.07 / 12.64 / 17.70 |
| 2: 6.8 µm units, first-cut switch (6 fingers a unit), 106.1/92.3 pH | 5.56 / 5.84 / 6.21 / 5.62 | 8.44 / 11.77 / 12.16 / 15.78 |
| 3: as 2, inductors 12% above mid-code resonance, 118.8/103.4 pH | 5.35 / 5.57 / 5.95 / 5.20 | 8.78 / 12.31 / 13.74 / 11.37 |

- **Attempt 1 failed:** a wider bank (±56 mS) brought tt to 9.0°, but ff_cold stayed at 17.7°. Scaling the switch with the unit kept the on/off ratio near 3.1, so the mid-code MIM susceptance that MIM −10% removes grew with the range.
- **Attempt 2 failed:** the same units with the smaller first-cut switch raise the on/off ratio to 4.0 (bank ±60 mS, LSB 4.0 mS at tt) and cut ff_cold to 15.8°. The on-state Q fell from 12.7 to 9.6 at ss_hot, and the loss at ss_hot rose to 6.21 dB.
- **Attempt 3 failed:** with the inductors resonating mid-code at typical MIM, `--sensitivity` showed the MIM corners unbalanced (15.5° at −10%, 11.9° at +10%, composed at tt MOS). Inductors 12% larger balance them (12.3° and 12.7°) and lower the loss, but the worst corner is still 13.7° (ss_hot), where hot MOS adds about 1° to the wcs MIM figure.
- **Cause:** the architecture's ideal-element estimate with an on/off ratio near 3 puts the best worst-corner figure at 9 to 11°, and the real parts sit above it. A wider bank still reaches further at tt (7.2 µm units: 7.6° at tt composed, 8.0 µm: 5.6°), but it loses 5.78 and 6.41 dB at tt composed, which leaves no room for ss_hot and extraction within 6.5 dB. Under 8° at both MIM corners needs a unit on/off ratio near 6, and with this switch that means an on-state Q near 5 and about 6.9 dB of loss at ss_hot.
- **State:** attempt 3 is the design. Drawn and extracted, it was tuned again (see "Extracted core detuned" below), and the sign-off run on the extracted core gives:

| Design | Loss tt / ss_cold / ss_hot / ff_cold, dB | Pair RMS tt / ss_cold / ss_hot / ff_cold, deg |
| --- | --- | --- |
| 3, extracted core, inductors 104.0/87.4 pH, table margin 0.15 dB | 5.93 / 6.01 / 6.42 / 5.81 | 10.62 / 13.24 / 14.42 / 13.69 |

  The phase rows stay in `signoff/pending` with these figures.

## Beam bench time-out

- **Failed:** with the drawn-size cells the beam bench ran past its one-minute budget, because it re-read the whole circuit for each of its 40 runs.
- **Cause:** `alterparam` with `reset` re-parses the deck and the kit's model libraries.
- **Fix:** one reset per state. The five drives of a state change only the sources' AC magnitudes with `alter`, which needs no reset. A run now takes about 40 s, and the bench's budget is 2 minutes.

## Burst bench time-out

- **Failed:** the burst bench ran past 12 minutes at tt.
- **Cause:** 124 unit switches in the four banks, the deck's global `reltol=1e-4` (2.5 times slower), and a 4 ps step limit.
- **Fix:** one switch per bit, six fingers for each unit it carries, with every capacitor unit still a separate instance. No global `reltol`, and a 6 ps step limit (14 points a period). A corner took 8 minutes of CPU time alone and 10.5 minutes with all eight cores busy.
- **Still open:** the same deck later took 70% longer on the same machine with nothing changed, and a whole sign-off run timed out again. Half of the remaining cost is the 29 kit buffers and inverters on the control lines (116 PSP devices that the 12 GHz step drives), which the circuit must keep. The configuration doubles the tool's time-outs (`patience = 2`) and keeps 12 minutes as the budget.

## Noise reference temperature

- **Failed:** the noise bench read 5.4 dB, and a matched 6 dB pad read 5.8 dB where 6.09 dB was due.
- **Cause:** in this ngspice a resistor's `temp` parameter counts from TNOM, so `temp=16.85` put the antenna resistors at 317 K, not 290 K. An instance reports the circuit temperature only after an analysis, and −273.15 °C before it.
- **Fix:** an operating point first, then `dtemp = 16.85 − circuit temperature` on the antenna resistors. `tests/test_noise_method.py` checks the pad at 25 °C and −40 °C.

## Steering settle time

- **Failed:** the slowest element settled in 7.0 ns at tt and 9.7 ns at ss_hot, against a budget of 6 ns and a limit of 10 ns. The phase stayed put for 3 ns after the control change before it moved.
- **Cause:** the 6.5 kΩ crossover feeds and the bank feeds (τ about 3 ns), and behind them sg13g2_buf_1 buffers, whose output resistance with 1.3 pF of gate on the bank MSB added about 2 ns.
- **Fix:** feeds halved (3.3 kΩ on the crossover, τ about 1.5 ns) and sg13g2_buf_4 and sg13g2_inv_4 on every control line. The slowest element settles in 2.8 ns at tt. `make review-feeds` showed the crossover feeds cost less than 0.1 dB between 2 and 12 kΩ at ss_cold.

## LNA cascode above its rating

- **Failed:** the cascode npn13G2 sat at 1.64 V collector-emitter at tt and 1.70 V at ff_cold, above the 1.6 V maximum of the kit's model card.
- **Cause:** the cascode base divider put nearly all of the supply across the cascode.
- **Fix:** the divider now holds the cascode base near 2.07 V with the same 3.1 kΩ source, so each HBT takes about 1.25 V. The hbt_voltage bench reads 1.24 to 1.31 V over the corners.

## Wake dead time

- **Failed:** after the rebias the LNA still woke in 12.5 ns at ss_cold.
- **Cause:** node probes showed 9 ns of dead time while the 1 pF bias capacitor charged through the reference resistor.
- **Fix:** the bias capacitor is 0.5 pF. The wake takes 10.9 ns at ss_cold, a quarter of the 4-cycle lead.

## Burst step held short

- **Failed:** a longer maximum step (6, 8 and 10 ps) and a looser trtol left the burst bench's CPU time and its average step of 3.7 ps unchanged.
- **Cause:** with XSPICE bridges in the circuit, the default charge tolerance holds the step near 3.7 ps.
- **Fix:** `chgtol=1e-13` lets the 6 ps limit govern and cuts the CPU time by about a third. The 12 GHz gain of the burst stays within 0.25 dB of the AC cascade figure.

## isolbox refused by the sign-off LVS

- **Failed:** signoff's LVS rejects every isolbox of the core's schematic as neither a subcircuit nor a device of the kit.
- **Cause:** the tool's list of IHP device kinds has no isolbox, although the kit's own KLayout LVS deck extracts it.
- **Fix:** none in the tool, which is not ours to change. The kit's deck stands in (`make lvs-core`), and the row is open in `signoff/pending`.

## Kit LVS of the drawn core

- **Failed:** the first runs of the kit's LVS deck mismatched whole slices, counted the ptap1 PCells and the dummy capacitors as devices, and left the isolbox rings unconnected.
- **Cause:** layout cells named like the schematic's subcircuits, so the deck compared them hierarchically while it extracts isolboxes at the top; ptap1 and a shorted cap_cmim are devices to the deck; the deck ties an isolbox's n-ring only to its nBuLay.
- **Fix:** the layout cells have names of their own, taps are drawn as plain shapes, dummies are Metal5 and TopMetal1 plates without the MIM layer, and the deck's view of the source gives each ring a net of its own.

## Magic extraction of the core

- **Failed:** read hierarchically, Magic put every nmos body on vss. Read flat, it wrote each finger as its own device, about 1,450 MOSFETs where the schematic has 36, and the beam bench took four times as long. At ss_hot the operating point then failed.
- **Cause:** the isolated p-wells are only seen in the flat cell; finger merging is not done by ext2spice; each poly resistor's body is left as a floating piece held by a few femtofarads, with no DC path.
- **Fix:** the core is flattened before extraction, `layout/extracted_netlist.py` joins the fingers of each device with their areas per net, and drops the capacitors of the floating pieces (261 fF over 164 pieces). A piece with more than 10 fF fails the step.

## Extracted core detuned

- **Failed:** the first beam run on the extracted core lost 6.67 dB with 22.9° of pair error at tt, against 5.58 dB and 9.1° on the schematic.
- **Cause:** the slice as drawn carries about 240 fF more across its stack port and 1.5 mS more loss at mid-code, mostly Metal1 coupling between the fingers of the switches and the bit tracks under the array, so inductors tuned on the schematic missed resonance by 13%.
- **Fix:** the layout script also writes the slice alone, the table tool composes the extracted slice and confirms on the extracted core, and the inductors are tuned on it. Bit tracks now run only where their bit has units. The MIM balance and the table's loss margin were set again on the extracted core (1.12, 0.3 dB), which brought the loss at ss_hot to 6.38 dB.

## Core loss into 50 Ω at ss_hot

- **Failed:** the core testbench (extracted core, balun into 50 Ω) lost 6.99 dB at ss_hot against its 7 dB limit, while the full chain lost 6.42 dB there.
- **Cause:** the LNA's input falls to about 34 Ω at ss_hot, which matches the lossier stack better than 50 Ω does, and the balun's 200 fF secondary tuning moves with the MIM corner.
- **Fix:** about 300 fF of secondary tuning (a 14 µm unit), which gives 6.86 dB into 50 Ω and leaves the full chain at 6.42 dB. Larger values cost the full chain at tt.

## Burst selectivity at the slow corners

- **Failed:** with the balun retuned, the function row read 0.84 dB at ss_cold and 0.96 dB at ss_hot, against 1 dB.
- **Cause:** the table search took any pattern within 0.3 dB of the least loss, so the ±17.6° states kept lossier, better-phased patterns and their neighbours came within 1 dB of them. Composed at MIM +10%, the selectivity was 1.17 dB.
- **Fix:** a loss margin of 0.15 dB, which composes to 1.65 dB at MIM +10% for 0.3° more pair error. The burst bench reads 1.25 dB at ss_cold and 1.41 dB at ss_hot.

## Capacitance of A and C on the drawn core: three attempts

- **Failed:** in its worst state the extracted core put 276.5 fF on A and on C at tt and 290.5 fF at ss_hot, against the 264 fF of the project row.
- **Cause:** at the worst tt state, with every port driven, the capacitance of A falls by the amounts below when each group of elements is taken out of the extracted netlist.

| Part of A | fF at tt |
| --- | --- |
| A's own wiring to the substrate: TopMetal1 strips (8440 µm²), dummy Metal5 plates (4120 µm²), TopMetal2 bar (1570 µm²) | 110 |
| wiring of the bottom-plate nodes of the off units: Metal4 tracks, Metal3 bit buses, Metal5 plates | 76 |
| crossover isolboxes, reached through the drain junctions on A | 61 |
| bodies of the drain bias resistors | 23 |

  Only the first two are set by the layout script, since the isolbox sizes and the resistors come from the leaf schematics. Most of A's own wiring is the dummy ring and the strips over it. An extraction without dummies read 22 fF less, and one that also ended each strip at its column's last unit read 47 fF less.

| Design | A and C, tt / ss_cold / ss_hot / ff_cold, fF | each stack end at tt, fF | `--tune`, outer/inner pH (with the MIM balance) |
| --- | --- | --- | --- |
| drawn core before | 276.5 / 271.4 / 290.5 / 264.5 | 399.5 | 92.9/78.0 (104.0/87.4) |
| 1: ring to the substrate | 260.9 / 256.7 / 275.7 / 248.0 | 423.4 | 93.6/79.6 (104.9/89.1) |
| 2: ring to the sn bar | 227.6 / 222.6 / 241.8 / 215.6 | 421.5 | 93.0/80.0 (104.2/89.6) |
| 3: side columns to the substrate, array under the sp bar | 242.3 / 237.3 / 256.5 / 230.3 | 400.7 | 93.1/79.6 (104.3/89.2) |

- **Attempt 1 failed:** every dummy that no strip crosses (the ring's row next to the bit buses, its two side columns and the two core corners on that side) was tied to the substrate by a tap under its plate, and each strip ended at its column's last unit. A's own wiring fell by 42 fF, but the bit tracks under the bus-side row now coupled the bottom-plate nodes to ground (the MSB node from 30 to 40 fF), and the off units carried about 25 fF of it back onto A. The on units carried it onto the switch side instead.
- **Attempt 2 failed:** the same dummies were bridged on Metal5 and tied to the sn bar by a TopMetal1 strap from the far corner. The row was met with 22 fF to spare at ss_hot, but the ring's capacitance moved onto B (50 fF) and onto each stack end (22 fF). With the committed inductors the core testbench lost 6.96 dB at ss_hot against 6.86 dB, and 22 fF added to each stack end of the earlier core raised it by 0.10 dB by itself. The tracks under the bus-side row also added to the off-state capacitance, so the slice's bank range (antenna ports held at 0 V) fell from 120.3 to 117.6 mS. It was not kept.
- **Attempt 3:** only the ring's two side columns, which have neither units nor tracks, are tied to the substrate by a tap under each plate. The bus-side row, the bar-side row and the core corners stay on p, because strips or tracks cross them. The array starts under the sp bar, so the bar-side dummies shield the bar and the strips have no lead-in over the substrate, and the slice is 8 µm shorter (116 µm). Each strip starts at the slice edge and joins its mirror image, because one that started 0.9 µm in left 0.37 µm of TopMetal1 around the TopVia1 of the bar-side dummies (TV1.d). DRC is clean and `make lvs-core` matches. The stack ends and B gained about 1 fF, the bank range moved by 0.1%, and the core testbench lost 6.88 dB at ss_hot with the committed inductors, which the smaller load on A and C detunes.
- **State:** attempt 3 is the layout. The inductors were tuned again on its slice (104.3 and 89.2 pH) and the table searched again, which changed states 3 and 4. In the `make signoff` run of that revision A and C read 237 to 263 fF (worst at ss_hot), so the rows are met with 1 fF to spare, and the burst's selectivity at ss_cold fell from 1.25 to 1.02 dB. The largest parts left on A and C are the crossover isolboxes and the drain bias resistors, which only the leaf schematics can change.

## Released core with its wiring resistance

- **Failed:** with the wiring resistance of its RF paths in the extracted netlist, the released core lost 10.33, 11.27, 13.42 and 8.29 dB at tt, ss_cold, ss_hot and ff_cold (core bench, `signoff sim` of the core configuration on the released layout, against the 7 dB row and 6.85 dB without the wiring).
- **Cause:** the bank's bits and the crossovers were wired as signal lines. The layout script's estimate at the high corner and 105 °C put each bank bit at 25 to 48 Ω (1.15 Ω of switch for the MSB), mostly its 0.6 µm Metal4 tracks and 0.8 µm Metal3 bus, and each crossover path at 14 to 15 Ω against 3.3 Ω of device, mostly the 2 µm Metal4 antenna feeds, the Metal3 straps and a two-cut TopVia2 at each bar.
- **Fix:** the bank and the crossover were drawn again for RF current (below).

## Bank wiring over its budget

- **Failed:** each bit of the released bank reached its switch through a 0.6 µm Metal4 track, a 0.8 µm Metal3 bus and a Metal4 stub with two to four cuts at each via level, 25 to 48 Ω a bit at the high corner and 105 °C against 1.15 Ω of switch for the MSB.
- **Cause:** with one switch per bit in a row above the array and the bits interleaved for a common centroid, every unit's current had to travel the array's height on signal wiring.
- **Fix:** each unit has its own 8-finger switch segment of 6 µm fingers under its capacitor, with a via stack from every drain finger to the bottom plate and its source fingers run out on Metal1 into the lane beside it. The lanes stack Metal1 to TopMetal1 up to a TopMetal2 sheet joined to the sn bar, and the units of a bit share one bottom-plate net through a thin tie that carries no RF current while they are alike, so the netlist keeps one switch per bit. The layout script puts every bit at 14.4 to 15.6% of its switch's on-resistance (ss_hot, high corner, 105 °C).
- **Also met:** the sheet needs slits (Slt.c.TM2, 30 µm at most without one), which may not lie over a MIM (Slt.e1), so they sit between the unit rows and above the array; and the drain-bias and gate-feed resistors moved above the array, because their lines had shorted the code pins to sn across the sheet's stack.

## Crossover drawn for RF current

- **Failed (DRC):** the first draw put the p-well taps 0.3 µm from the isolbox's inner edge (nmosi.b and nmosi.c, which keep active in the isolated p-well 1.24 µm inside the nBuLay and 0.39 µm from the NWell) and left the drain plates' Metal4 and Metal5 0.25 µm from the source plates (M4.f and M5.f, 0.6 µm beside lines wider than 5 µm). The taps now sit 0.6 µm or more from the inner edge, and the wide drain plates keep 0.6 µm from the source plates.
- **Failed (budget):** with a 12 µm inn plate both an paths came to 677 mΩ at the high corner and 105 °C, 20.3% of the device. The an feed crosses the crossover on a 12 µm TopMetal2 band and reaches its plate through 66 TopVia2 cuts, and each bar path ran 10 µm along the 6 µm bar to its pin. The inn plate was widened to 14 µm (77 cuts) and the drain strap carried on to the bar's pin, which gives 637 mΩ (19.1%).
- **Failed (with the bank drawn again):** the vdd line on Metal2 along the sn edge ran into the bank's Metal2 and its stack to the sn bar, which shorted vdd, A, B, C and both stack ends in LVS, and the crossover's strap along the sp bar met the bank's TopMetal2 sheet on sn. The line now stops short of that stack and turns down the slice's left edge on Metal4, and the straps end 2 µm from the sheet. The widened straps then broke Slt.c (TopMetal2 wider than 30 µm once the neighbouring slice's strap meets the same bar), so each has a 3 µm slit beside the crossover.

## Crossover coupling across the stack port

- **Failed:** the crossover drawn for RF current put 175 to 183 fF of coupling from each antenna net (ap, an) to each bar net (sp, sn) in the extracted slice, against about 40 fF in the released crossover. In either state two of these couplings sit across the stack-side port, so the shunt inductors had to shrink (72.5 pH at mid-code resonance) and the core testbench lost 7.77 dB at ss_hot.
- **Cause:** Metal1, Metal2 and Metal3 strips of source and drain ran side by side 0.22 µm apart along every finger. Magic's sidewall terms for these layers are about 0.18 to 0.22 fF per µm at that space, about 50 fF a layer for one device of 44 fingers. The drain plates above the rows added only about 10 fF.
- **Fix:** only Metal1 is drawn over the active area, 0.27 µm wide on each finger. The sources run out on Metal1 into a bar that crosses the isolbox ring and climbs to the source plate beside it, and the drains run out the other side into a Metal1 and Metal2 bar over the gate poly, which joins the drain plate between the columns. The gate poly bar is contacted only at its end, since a contact on any other gate would short it to the drain bar. The couplings read 50.9 (ap to sp and sn), 54.9 (an to sp) and 58.3 fF (an to sn), and the crossover paths 17.6 to 19.7% of the device at ss_hot.
- **Also met (DRC):** with the ring's side contacts left out for the source bars, the ring broke LU.d (a contact every 12 µm of the tie). Each side now has five single contacts on Metal1 islands, and the source bars and their Via1 arrays keep clear of them.
- **Also met (budget):** with 0.29 µm fingers the an paths read 20.0% of the device, about 15 mΩ more than with Via1 along every finger, and narrower fingers would have gone over. The drain bar was widened from eight to nine lines of Via1 by narrowing the well tap line between the columns to 0.26 µm, and the drain plates' TopMetal1 runs 2 µm beyond the row for one more row of TopVia2 into each strap.
- **State:** DRC is clean and `make lvs-core` matches. The slice now resonates at mid-code with 79.7 pH (72.5 pH before), and with the inductors tuned again (89.3 and 78.1 pH with the MIM balance) the core testbench loses 7.54 dB at ss_hot against 7.77 dB before, so the 7 dB row is still missed.

## Bank couplings across the port

- **Failed:** with the bank and the crossover drawn for RF current, the slice needed inductors of 81.2 and 72.2 pH against the released 104.3 and 89.2 pH, and the core bench lost 6.99, 7.34, 7.84 and 6.22 dB at tt, ss_cold, ss_hot and ff_cold with the wiring in (row 7 dB, budget 6.9 dB at ss_hot).
- **Cause:** about 540 fF more across each slice's port at mid-code. Beside the crossover's couplings (below), the extracted slice held 268 fF from the MSB's bottom-plate net to sn, 153 fF from sp to sn and 112 fF between bits 3 and 4. The source and drain Metal1 strips ran 0.22 µm apart along every finger, the lanes' Metal3 to Metal5 sat 0.21 µm from the bottom plates, a TopMetal2 sheet on sn covered the sp strips, and every row carried a tie for each bit side by side over the full width of the array.
- **Fix:** Metal1 over the fingers only as wide as its cuts (0.21 µm), the lanes' Metal3, Metal4 and Metal5 stepped 0.2, 0.6 and 1.0 µm away from the plates, TopMetal2 only over the lanes and above the array, and the ties moved to Metal2, one for each bit that a row holds, spread over their band and started at the bit's first unit. The couplings read 178, 97 and under 50 fF, the bits' wiring 16.0 to 19.3% of their switches, and with the crossover's fix the slice takes 93.8 and 81.6 pH.

## Loss closed again with the wiring in

Each step below is the core bench (`tools/spicerun.py` on that revision's extraction with its wiring resistors, same deck as the core configuration's bench), worst state, with the inductors tuned again and, where it says so, the table searched again at tt.

| Step | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| released layout with its wiring, dB | 10.33 | 11.27 | 13.42 | 8.29 |
| bank and crossover drawn for RF current, rings to vdd, 81.2/72.2 pH, table searched again, dB | 6.99 | 7.34 | 7.84 | 6.22 |
| crossover with Metal1 only over its fingers, 89.3/78.1 pH, dB | 6.49 | 6.83 | 7.32 | 5.87 |
| bank couplings cut, 93.8/81.6 pH, summing wire 35 pH, balun primary halves 140 pH, dB | 5.63 | 5.94 | 6.44 | 5.42 |
| balun primary halves 185 pH and secondary 11 µm, table searched again, dB | 5.77 | 6.13 | 6.64 | 5.35 |

- **The balun.** The rebuilt stack put more capacitance on its ends, and the released primary (276 pH halves) no longer resonated them: at ss_hot the core lost 7.30 dB into 50 Ω, and halves of 140 pH took it to 6.44 dB. Into the LNA, whose input is nearer 34 Ω at ss_hot, the beam bench then read 6.90 dB, so the primary and the secondary's tuning were set for both benches at ss_hot: 185 pH and an 11 µm cap_cmim give 6.64 dB on the core and 6.46 dB on the full chain.
- **Not used.** A smaller bank switch (5 µm fingers) took the core to 7.82 dB at ss_hot, worse than 7.71 dB with 6 µm, and unequal banks were not needed once the couplings and the balun were set.
- **Doubled wiring.** With every wiring resistor doubled, the core bench lost 7.00 dB at ss_hot, against 6.64 dB with the estimate, so an error of a factor of two in the estimate would cost 0.36 dB.

## State 5 behind its neighbours at ss_cold

- **Failed:** with the table searched again on the rebuilt core at the usual loss margin (0.15 dB), the burst's state 5 beat the other states by 0.94 dB at ss_cold (row 1 dB), in the `make signoff` run of the rebuilt core.
- **Cause:** the search keeps the least pair error among patterns within the margin of the least loss, and here that pattern gave up selectivity at the slow corner.
- **Fix:** a 0.05 dB margin. The cascade's AC with a source at state 5's angle then put state 5 1.82, 1.60, 1.76 and 2.43 dB ahead at tt, ss_cold, ss_hot and ff_cold, and the core bench's worst loss moved by under 0.01 dB.

## Model bench past its time

- **Failed:** the model bench and the sequencer's bench, which both build the model's block parameters, did not finish within their time in the `make signoff` run of the rebuilt core.
- **Cause:** the core's block run holds thirteen copies of the extracted core, one for each driven port, and with the rebuilt core's wiring resistors and couplings the default solver spent 12 of every 19 s of an operating point reordering the matrix.
- **Fix:** that deck runs with KLU, which gives the same admittances to the printed digit. The model bench then took 100 s of CPU at tt against its 2-minute budget.

## Benches past their time on the project's CI

- **Failed:** the project's CI run of the rebuilt core ended in SIGNOFF FAIL: the model bench at tt and the sequencer bench had not finished after their 2 minutes in the planted-fault runs (slice_perturbed, degeneration_decade, short_wake_lead), where the same benches had taken 100 to 108 s here. In the `make signoff` run here, steer took 173 s of its 3 minutes and beam 99 s of its 2.
- **Cause:** three. (1) The kit's isolbox diodes: from zero volts ngspice's Newton took about 245 iterations to each operating point of one copy of the extracted core at tt (4 with the isolboxes taken out of a test copy). Every AC run of beam redoes that point. (2) The model's core run held thirteen copies of the core, one per driven port, which cost thirteen times the parse and the Newton work of one copy at each of the eleven settings (79 s of ngspice at tt). (3) Steer and p1db are long transients of the whole chain, and the rebuilt core's kit resistors (172 r3_cmc instances) and isolboxes load every time step: without the isolboxes a steer transient ran 15% faster, with the resistors made ideal 27% faster (test copies only).
- **Fix:** (1) The extraction step writes a start for each isolbox's ring (vdd) and inner well (0 V) into the netlist, as `.nodeset` lines inside the subcircuit. Beam at tt took 24 s instead of 67 in the `make check` runs of 5c24b53 and 9bf5412. (2) The core run holds one copy and drives one port per AC run: 12 s instead of 79. The thirteen copies had shared one set of buffers, a path that one core in the top does not have; with one copy, the model and the transistor-level chain agree to 0.0002 dB at tt instead of 0.012 dB, and no coupling between slices is left out of the model (0.207 mS before). In the `make check` run of 5c24b53 the model bench took 42 s at its slowest corner and the sequencer bench 32 s. Away from tt, beam still spent its time on operating points: there the kit's npn13G2 in the LNA and its bias took Newton about 500 iterations to each point at ss_hot (19 with both left out of a test copy), and starting every node at the point itself still took 284, so beam's budget is raised from 2 minutes to 3 (94 s at ss_hot in the `make check` run of 5c24b53). (3) Steer's and p1db's budgets are raised from 3 and 4 minutes to 6, the time they cost on this core with a margin for a slower machine; their step and record stay as they were, since an 8 ps step moved the final output phase of a steer record by 7 degrees.

## False operating points of the isolboxes

- **Failed:** the `make check` run of 5c24b53 read 13.43 degrees for the pair error of mismatch sample 14 at tt, against 12.57 in the run before. Its state 3 had lost the mirror symmetry of state 4 (pair errors +2.5, -12.3, +26.9 against -14.8, -10.8, -2.6).
- **Cause:** ngspice's plain Newton stops at false points of the kit's isolbox. From the rings started at vdd, that sample's state 3 settled with the bank rings of slices 1 and 2 at 9.74 V, near the 9.7 V breakdown of the p-well junction, with 0.3 mA drawn from vdd. From zero volts, the core_caps deck at ss_hot settled with the crossover rings at 5.69 V, the bank rings at 10.33 V and the crossover wells at -4.61 V, so the A and C capacitance of the released core at ss_hot came from that point; a lone isolbox with its ring tied to 1.2 V through 50 kΩ and its well to ground through 50 kΩ settled with the ring at 5.47 V and the well at -4.27 V. A passive circuit cannot hold a node 8 V above its highest supply, so these are not operating points of the circuit.
- **Fix:** the extracted netlists carry `.options noopiter`, so ngspice goes straight to gmin stepping, which found every ring at vdd (within 0.2 mV) in both cases, with and without the starts; the starts stay, as they shortened the stepping at ss_hot from 133 iterations to 34. In the `make check` run of 036cf47 the mismatch pair error is 12.60 degrees again (sample 2, as released), the core row at ss_hot 6.64 dB and the full chain at ss_hot 6.46 dB, both as released, and the model bench took 41 s at its slowest corner, the sequencer bench 38 s and beam 80 s. The leaf schematics, which hand-run tools still simulate, have no such option, and a run of them can still stop at a false point.

## Resonator loop of the released slice

- **Failed:** with the loop inductance of its drawn wiring in the netlist, the released slice lost 9.03 dB on the core bench at ss_hot (limit 7) and the full chain 8.33 dB, with a pair RMS of 41.2°. The 6.64 dB it had read held only because the extraction carried no inductance.
- **Cause:** each bank was fed from the left end of its array, with sp along the bottom of the slice and sn along the top, so every unit's loop spanned the slice's height and up to 130 µm of its length. The layout script's first estimate (partial self and mutual inductances of the sp bar, the strips, the lane straps and the sn sheet, each unit weighted by its current) put 56 pH between the units and the pins, in series with the bank, against 82 to 94 pH for the whole resonator. The crossover's paths read 31 and 32 pH on the bar side.
- **Figures:** `signoff sim signoff/pewsteer.toml core beam --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on revision 23cf1bc, the released layout with the estimate inserted, the inductors not tuned again and the shunt inductors already carrying their leads and substrate capacitance (extracted core, schematic LNA):

| Bench | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| core loss into 50 Ω, dB | 8.09 | 8.65 | 9.03 | 7.15 |
| full-chain loss, dB | 7.83 | 8.21 | 8.33 | 7.78 |
| pair RMS, deg | 33.1 | 38.9 | 41.2 | 27.9 |

- **Fix:** the bank is drawn again for a short loop (next entry).

## Bank drawn for a short loop

- **Failed:** feeding the bank's broadside planes from the left end of the array, next to the crossover, gave 0.58 squares of sheet from the units to the port in a resistance-analog estimate, about 2.6 pH at the 4.4 pH per square of a 40 µm TopMetal1 and TopMetal2 pair, before the lanes' gaps in TopMetal1. The lanes run along the columns, so TopMetal1 carries sp well only along them, and a port on the array's short side or at the middle of a long side that faces another slice could not be drawn within 3 pH with a landing that the inductor can reach.
- **Cause:** the bank's long sides faced the slice's stack edges, where the neighbouring slices abut, so the only outer edge for a landing was a short side.
- **Fix:** the bank is drawn in its own frame and turned a quarter in its slice. The strips and lanes run towards a TopMetal1 and TopMetal2 manifold along the array's long side, which faces the core's right edge, where each shunt inductor lands on a 60 µm landing at the middle. The layout script's segment walk gives 2.96 pH between the units and the port, each unit weighted by its current (budget 3 pH). The crossover feeds the bank over the band of ties and gate feeds, with its outp strap on TopMetal1 under the outn strap on TopMetal2.

## Slices without vdd

- **Failed:** on the first extraction of the turned bank, slices 1 and 4 differed by 2.05 dB and 1.7° at equal codes at ss_hot, and the core lost 8.11 dB.
- **Cause:** the vdd line down the slice's left edge stopped at the slice's own vdd lines, so only slice 4, where the pin is, had vdd. The other slices' isolbox rings floated.
- **Fix:** the Metal4 vdd line runs the slice's full height, so the four slices join it. The spread rows then read 0, and the core 6.52 dB at ss_hot before any tuning.

## Stack's series inductance

- **Failed:** the stack current runs from the balun's landing at the core's top edge through the four ports to the bottom edge, on each slice's sn sheet and on the manifolds. Their partial self and mutual inductances add up to 676 pH (layout script print), 338 pH on each summing wire in place of the 35 pH estimate, and with the balun as it was, its primary halves would have had to be negative.
- **Cause:** with each port's terminals side by side at the landing, the core's height (900 µm) now lies in the stack's series path instead of inside each resonator.
- **Fix:** a MIM in series with each primary half of the balun resonates the excess (16 µm, about 0.42 pF at ss_hot). With the balun's secondary tuning at 8 µm the core lost 6.31 dB into 50 Ω and the full chain 6.41 dB at ss_hot on the old table (`signoff sim signoff/pewsteer.toml core beam --corner ss_hot --at balun_series=15,16 --at balun_tune=7,8,9`).

## Stack without a DC path

- **Failed:** with the balun's series MIMs in, the core lost 13.9 dB at ss_hot whatever their size.
- **Cause:** the stack's DC level came from the balun's centre tap, which the series MIMs cut off, so every switch's source and drain floated.
- **Fix:** B, the stack's virtual ground, reaches vss through an rhigh of about 55 kΩ in the summing network, which carries no differential current.

## Slits of the sn sheet

- **Failed:** DRC refused TopMetal2 slits over the MIMs (Slt.e1_TM2). With slits over the lanes instead, the lanes under them lost their TopVia2, and bit 3's wiring rose to 22.0% of its switch at ss_hot (budget 20%).
- **Cause:** the sheet must be slit every 30 µm (Slt.c), and a slit keeps 1 µm from every TopVia2 (Slt.h4).
- **Fix:** slits of 4 µm along the current over every other lane, one every 21 µm, so each lane keeps most of its TopVia2; bit 3 reads 17.9% of its switch.

## Antenna halves unequal

- **Failed:** ap carried 53.5 fF and an 55.9 fF to ground at tt on the turned bank (4.4%), and 147.0 against 159.3 fF on the released core.
- **Cause:** the an feed crosses the crossover on a TopMetal2 band to a 13 µm source plate with TopMetal2, while ap reaches an 8 µm plate with TopMetal1 only.
- **Fix:** inp's plate carries TopMetal2 too, clear of the an band, and is 8.7 µm wide: ap and an then differ by 0.86 to 1.08% over the corners (`core_caps`). With 11 µm ap carried 61.9 fF. The feeds themselves are not mirror images, because both antenna pins sit at the core's left edge and the an feed must cross the crossover to reach its plate.

## What the figures rest on: the inductance estimates scaled

- **Run:** `signoff sim signoff/pewsteer.toml core beam burst --corner ss_hot --samples 0 --at wire_l_scale=0.7,1.3` on revision 5bd4bc0, which scales every estimated wiring inductance at once: each bank bit's and crossover net's loop with its couplings, the stack's series path in the summing wires and the coils' leads. The nominal figures are those of the `make check` run of 5bd4bc0 (extracted core, schematic LNA).

| Estimated inductance | Core loss into 50 Ω, dB | Full-chain loss, dB | Pair RMS, deg | Burst selectivity (function), dB |
| --- | --- | --- | --- | --- |
| 0.7 times | 6.59 | 7.11 | 12.31 | 1.35 |
| as estimated | 6.26 | 6.39 | 13.54 | 2.07 |
| 1.3 times | 6.77 | 6.37 | 15.66 | 2.72 |

- **Failed:** with every estimate at 0.7 times the full chain lost 7.11 dB at ss_hot, over the 7 dB of the passive loss row, although the core into 50 Ω stayed within 6.8 dB and the function figure above 1 dB.
- **Cause:** the stack's series path (676 pH) is the largest estimate, and the balun's series MIMs resonate exactly that figure; 30% less leaves about 100 pH of each half unresonated, which mismatches the stack to the LNA's input more than to 50 Ω. The bank's own loops (2.96 pH) move the figures far less.
- **State:** moved, not removed. A 17 µm series MIM only moved the miss to the other end: the full chain then lost 6.32, 6.76 and 6.64 dB and the core 6.42, 6.39 and 7.25 dB at ss_hot for the estimates as drawn, at 0.7 and at 1.3 times (`--at balun_series=17`). The balun that now holds the stack at vss (next entry) has no series MIMs, and the same run on revision c289a3a, whose circuit is that of da68892, gave:

| Estimated inductance | Core loss into 50 Ω, dB | Full-chain loss, dB | Pair RMS, deg | Burst selectivity (function), dB |
| --- | --- | --- | --- | --- |
| 0.7 times | 7.01 | 6.40 | 12.24 | 1.87 |
| as estimated (`make check` run of da68892) | 6.05 | 5.91 | 11.04 | 2.41 |
| 1.3 times | 5.92 | 6.38 | 11.80 | 2.57 |

  The full chain, which the passive loss row judges, now holds at both ends. The core into 50 Ω, which only the project row `core_loss_with_inductance` judges, lost 7.01 dB at 0.7 times, 0.01 dB over that row's 7 dB. A closer estimate of the stack's path, or a tighter core with a shorter one, would take the risk away.

## Stack lifted in a burst

- **Failed:** in a burst run by the sequencer from the reset words at dwell 2 (the `sampled` bench on revision 7d1b872), the passive loss while sample was high read 7.28 dB at ss_hot against the 7 dB of the loss row (6.39 dB with every state settled), and the element phases were up to 4.37° off their settled values at ss_cold, 3.93° at ss_hot, 2.79° at tt and 2.32° at ff_cold, against 2°. The stack stood at +208 to +294 mV when state 0's sample rose and still at +133 to +195 mV in state 7.
- **Cause:** the balun's series MIMs left the stack no DC path but the rhigh of about 55 kΩ from B to vss, against about 20 pF of isolbox p-wells and switch junctions on the stack, a time constant of about a microsecond. The charge that state 0's gates draw into their channels and couple through their overlap as they rise lifted the whole stack, and every switch lost that much gate drive for the rest of the burst. The beam, cascade and noise benches solve each state's operating point, where the stack sits at 0 V, and the steer bench starts from a settled state and compares with the end of its own record.
- **Attempt:** a resistor from B to vss. B is no virtual ground in a steered state, since its common-mode voltage is about 0.3 of the stack's differential voltage in states 0 and 7 (AC at tt). With a tie of 0, 10, 30 and 100 Ω in place of the rhigh the beam bench's worst loss at ss_hot rose from 6.39 to 7.19, 6.73, 6.53 and 6.43 dB and the pair RMS from 13.5 to 26.1, 17.7, 14.7 and 13.8°, and 100 Ω still leaves a 2 ns time constant.
- **Fix:** the balun's primary is DC-coupled to the stack again, so its windings hold the stack at the centre tap's vss. An 18 µm cap_cmim across the primary matches the stack with its own series inductance in place of the series MIMs, with primary halves of 120 pH, a 440 pH secondary and a 10 µm secondary tuning MIM, chosen on a composition of the extracted slice's admittances at ss_hot that weighed the full chain, the core into 50 Ω and the inductance estimates at 0.7 and 1.3 times. The table was searched again with it (revision da68892). In the `make check` run of da68892 the stack stood within 0.4 mV of vss whenever sample rose, the loss while sampled read 5.14, 5.36, 5.92 and 5.29 dB and the worst phase error 0.21, 0.23, 0.23 and 0.22° at tt, ss_cold, ss_hot and ff_cold, and the settled worst loss fell from 6.39 to 5.91 dB at ss_hot. After power-up the isolbox rings still reach vdd through their rhigh over about a microsecond; `make power-up` (`doc/power_up.md`) gives the wait before the first burst.

## TopVia2 off the crossover's TopMetal1

- **Failed:** 72 TopVia2 cuts of the core, 18 on each slice's inn source plate, lay partly or wholly outside TopMetal1 (TV2.c: the whole via must lie inside TopMetal1). signoff's DRC, which runs the kit's KLayout deck, did not report them.
- **Cause:** the script filled the inn plate's whole TopMetal2 with TopVia2, across the 4 µm gap between the crossover's two rows, where the rows' TopMetal1 plates stop. Magic read those cuts as TopMetal1 on an: each an carried 0.53 fF more to vss and 0.15 fF more to its slice's sp than the drawn plates give.
- **Fix:** TopVia2 over each row's TopMetal1 plate alone, 66 cuts a row. A KLayout region query on the core found every cut of Via1 to TopVia2 inside both its metals. DRC passes, and the wiring estimates are unchanged. The beam table, searched again on the slice's new extraction, takes one code less on every element in states 1 and 6; composed at tt, its pair RMS over the table reads 16.26, 10.43 and 9.20° at MIM −10%, typical and +10% (16.16, 10.43 and 9.00° before).
