# Phase rows out of reach: attempt 1, a wider bank with a scaled switch

Rows: `phase_rms` and `phase_rms_mismatch`, at most 8° of inter-element phase error (RMS over the
three adjacent pairs and the eight states, untrimmed). This is the first of three attempts.

**Change.** The first-cut bank (5.9 µm cap_cmim units, ±42 mS) could not give the inner elements the
±64° that the ±17.6° and ±45° states need. Attempt 1 widened it to about ±56 mS with 6.8 µm units,
scaled the bank switch with the unit (8 fingers a unit), and set the shunt inductors to 102.4 pH
(outer) and 89.6 pH (inner) to resonate the larger bank at mid-code.

**Run.** Direct beam bench of the schematic (estimated wire loads) at each corner, run through
`tools/spicerun.py` on this attempt's netlists, inductors and a fresh table searched at tt only (tt
models, typical MIM). Loss is the worst state, phase the pair RMS over the eight states. The figures
are those of Design failures, section "Phase row over the corners: three attempts"; the first cut is
the same run on the first-cut design.

| Schematic, beam bench | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| worst-state loss, first cut, dB | 5.06 | 5.11 | 5.47 | 5.11 |
| worst-state loss, attempt 1, dB | 5.43 | 5.66 | 6.02 | 5.63 |
| pair RMS, first cut, deg | 11.44 | 12.51 | 13.03 | 19.25 |
| pair RMS, attempt 1, deg | 9.01 | 12.07 | 12.64 | 17.70 |

**Why it failed.** The wider bank reached further at tt (9.01° against 11.44°), but no corner came
under 8°, and ff_cold, the MIM −10% corner, stayed at 17.7°. Because the switch grew with the unit,
the unit's on/off ratio stayed near 3.1, so an off unit kept much of its capacitance. The bank then
needs more MIM for the same range, and the mid-code MIM susceptance that MIM −10% takes away grew
with the range. The loss at ss_hot rose from 5.47 to 6.02 dB for it.

**Analysis.** From the architecture, section Beam states ("Reach of an element", "MIM corners", "Out
of reach"); its figures are ideal-element estimates, not simulations of the circuit.

- An element's phase is −atan(B/G). G is the whole conductance at the port, the 20 mS source plus the
  inductor and bank loss, and it grows with the bank range because the inductors shrink.
- The inductor is fixed, so it cancels the bank's mid-code MIM susceptance at typical MIM only. At a
  MIM corner every cap_cmim moves by 10%, and the uncancelled part moves each element by
  −(ΔB/G)·cos²φ. A wider bank, as here, carries more MIM and moves further.
- Every lossless shunt network has a susceptance that rises with its MIM (Foster's reactance
  theorem). A MIM corner therefore shifts all four elements the same way, and those near 0° about four
  times as far as those near ±60°, so the pair errors do not cancel.
- With an on/off ratio near 3, the estimate puts the best worst-corner pair RMS at 9 to 11°, before
  the real parts add to it. Under 8° needs a ratio near 6. With the kit's switch, (r − 1)·Q_on is
  about 26 at ss_hot, so that means an on-state Q near 5 and about 6.9 dB of passive loss at ss_hot.
  That would give up the loss row, the specification's main figure, so the phase rows give instead.

Attempt 2 raises the on/off ratio with a smaller switch.
