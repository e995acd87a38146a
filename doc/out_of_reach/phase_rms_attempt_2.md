# Phase rows out of reach: attempt 2, a higher on/off ratio

Rows: `phase_rms` and `phase_rms_mismatch`, at most 8° of inter-element phase error (RMS over the
three adjacent pairs and the eight states, untrimmed). This is the second of three attempts.

**Change.** Attempt 1 showed that the MIM corners, not the reach at tt, set the worst figure, and that
an on/off ratio near 3.1 makes the bank carry extra MIM. Attempt 2 kept the 6.8 µm units but went
back to the first-cut switch (6 fingers a unit), so the off state holds less capacitance. The on/off
ratio rose to 4.0, the bank to ±60 mS with a 4.0 mS LSB at tt, and the shunt inductors became
106.1 pH (outer) and 92.3 pH (inner).

**Run.** Direct beam bench of the schematic (estimated wire loads) at each corner, run through
`tools/spicerun.py` on this attempt's netlists, inductors and a fresh table searched at tt only (tt
models, typical MIM). Loss is the worst state, phase the pair RMS over the eight states, as Design
failures records them (section "Phase row over the corners: three attempts").

| Schematic, beam bench | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| worst-state loss, attempt 1, dB | 5.43 | 5.66 | 6.02 | 5.63 |
| worst-state loss, attempt 2, dB | 5.56 | 5.84 | 6.21 | 5.62 |
| pair RMS, attempt 1, deg | 9.01 | 12.07 | 12.64 | 17.70 |
| pair RMS, attempt 2, deg | 8.44 | 11.77 | 12.16 | 15.78 |

**Why it failed.** The phase improved at every corner, and ff_cold fell from 17.7° to 15.8°, but the
best corner, tt, still read 8.44°, and ss_hot 12.16°. The ratio was bought with on-resistance: the
on-state Q fell from 12.7 to 9.6 at ss_hot, and the loss at ss_hot rose to 6.21 dB, the highest of
the three attempts. A ratio of 4.0 is still well short of what the corners need.

**Analysis.** From the architecture, section Beam states ("Reach of an element", "MIM corners", "Out
of reach"); its figures are ideal-element estimates, not simulations of the circuit.

- The phase of an element is −atan(B/G), where G counts the source's 20 mS and every loss at the
  port. A lossier switch raises G, so each millisiemens of bank reaches a little less far.
- A switched MIM unit is never fully off: it is a MIM in series with the switch's off capacitance.
  The lower the on/off ratio, the more MIM the bank needs for its range, and the more mid-code MIM
  susceptance the fixed inductor must cancel. It cancels it at typical MIM only, so at a ±10% MIM
  corner the remainder ΔB moves each element by −(ΔB/G)·cos²φ.
- Foster's reactance theorem gives every lossless shunt network a positive MIM coefficient, so that
  remainder has the same sign on all four elements. Elements at small phase move about four times as
  far as elements near ±60°, and the pair errors add instead of cancelling.
- The trade that this attempt tried has a fixed price. For the kit's switch at ss_hot,
  (r − 1)·Q_on is about 26, so raising the ratio lowers the on-state Q in proportion. The estimate
  puts the best worst-corner figure at 9 to 11° for a ratio near 3 and needs a ratio near 6 for under
  8°, which leaves an on-state Q near 5 and about 6.9 dB of passive loss at ss_hot. The loss row is the
  specification's main figure and would not hold, so the phase rows give.

Attempt 3 keeps this bank and moves the inductors instead.
