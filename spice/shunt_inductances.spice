* Slices 2 and 3 also carry A and C, whose capacitance and common-mode load retard the inner elements, so
* their inductors are smaller until inner and outer phases agree at mid-code. Both sit 12% above mid-code
* resonance of the drawn slice, which balances the phase error of the two MIM corners (tools/beam_table.py --tune).
.param lsh_outer=82.7p lsh_inner=70.7p

* Series inductance of the stack, half at each end: the pieces of sn sheet and manifold that carry the stack
* current from the balun's landing at the top edge through the four ports to the bottom edge, partial self and
* mutual inductances from the drawn shapes (layout/shifter_array.py prints the whole path). wire_l_scale
* scales every estimated wiring inductance at once for the sensitivity runs, and the extracted core sets it too.
.param wire_l_scale=1
.param lsum={wire_l_scale*338p}
