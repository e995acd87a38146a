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
- **Fix:** none yet. The row stays pending with its figure. See the phase row in the README.
