* Slices 2 and 3 also carry A and C, whose capacitance and common-mode load retard the inner elements, so
* their inductors are smaller until inner and outer phases agree at mid-code. Both sit 15% above mid-code
* resonance of the drawn slice, which balances the phase error of the two MIM corners (tools/beam_table.py --tune).
.param lsh_outer=106.8p lsh_inner=89.7p
