# Phase rows out of reach: attempt 3, inductors above mid-code resonance (the released design)

Rows: `phase_rms` and `phase_rms_mismatch`, at most 8° of inter-element phase error (RMS over the
three adjacent pairs and the eight states, untrimmed). This is the third of three attempts, and the
design that was released.

**Change.** The bank of attempt 2 (6.8 µm units, first-cut switch, on/off ratio 4.0) with the shunt
inductors 12% above mid-code resonance: 118.8 pH (outer), 103.4 pH (inner). At resonance the table
tool's `--sensitivity` print (composed at tt MOS) showed the MIM corners unbalanced, 15.5° at MIM
−10% and 11.9° at +10%; the larger inductors balance them (12.3° and 12.7°).

**Run.** Direct beam bench of the schematic (estimated wire loads) at each corner, run through
`tools/spicerun.py` on this attempt's netlists, inductors and a fresh table searched at tt only (tt
models, typical MIM). Loss is the worst state, phase the pair RMS over the eight states. The second
pair of rows is the sign-off run on the extracted core of this design, after the inductors were tuned
again on the drawn slice (104.0 and 87.4 pH, table loss margin 0.15 dB). Both are as Design failures
records them (section "Phase row over the corners: three attempts").

| Beam bench | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| worst-state loss, schematic, dB | 5.35 | 5.57 | 5.95 | 5.20 |
| pair RMS, schematic, deg | 8.78 | 12.31 | 13.74 | 11.37 |
| worst-state loss, extracted core, dB | 5.93 | 6.01 | 6.42 | 5.81 |
| pair RMS, extracted core, deg | 10.62 | 13.24 | 14.42 | 13.69 |

**Why it failed.** Detuning moved the error between the MIM corners without removing it. ff_cold
fell to 11.37° and the loss was the lowest of the three attempts, but ss_hot rose to 13.74°, where
the hot MOS adds about 1° to the MIM +10% figure, and tt stayed at 8.78°. The drawn slice carries
about 240 fF more across its port and 1.5 mS more loss at mid-code (Design failures, "Extracted core
detuned"), and the extracted core reads 10.62° at tt and 14.42° at ss_hot.

**After the attempts.** The architecture (section Beam states, "Out of reach") records a composition
of the extracted slice's admittances that tried what the technique leaves open: unequal inner and
outer banks (two slice cells), a fixed MIM across the inner or the outer ports, detuning from 1.00 to
1.12 of mid-code resonance, off drains reverse-biased to 1.2 V (on/off ratio 4.1 to 4.7), smaller
bank switches, and a 6-bit bank in the ideal-element model only. By its estimate none took the worst
composed figure (tt, ss_hot, ff_cold and both MIM corners at tt MOS) below 14.2°, against 14.4° for
the released design. That composition is the architecture's analysis, not a run recorded in this
project.

**Analysis.** From the architecture, section Beam states ("Reach of an element", "MIM corners", "Out
of reach"); its figures are ideal-element estimates, not simulations of the circuit.

- An element sits at −atan(B/G), with G the source's 20 mS plus the port's losses, so a given phase
  asks for a susceptance in proportion to G.
- A fixed inductor cancels the bank's mid-code MIM susceptance at typical MIM only. Detuning, as
  here, chooses how the error falls between the two MIM corners, but each ±10% corner still leaves a
  ΔB that moves an element by −(ΔB/G)·cos²φ.
- By Foster's reactance theorem the susceptance of any lossless shunt network rises with its MIM, so
  the shift has one sign on all four elements, and elements near 0° move about four times as far as
  those near ±60°. The architecture gives this as the cause of the composition's result.
- For an on/off ratio near 3 the estimate gives a floor of 9 to 11°. Under 8° needs a ratio near 6,
  and since (r − 1)·Q_on is about 26 for the kit's switch at ss_hot, that means an on-state Q near 5
  and about 6.9 dB of passive loss at ss_hot, which the loss row, the specification's main figure,
  cannot carry.

**State.** Both phase rows stand out of reach with this design, printed as unmet with their best
figures. The `make signoff` run reported in the overview's Results section reads 13.87° at ss_hot
and 10.5° at tt for `phase_rms`, and 10.51° worst of 16 mismatch samples at tt for
`phase_rms_mismatch` (extracted core, schematic LNA).
