* Slices 2 and 3 also carry A and C, whose capacitance and common-mode load retard the inner elements, so
* their inductors are smaller until inner and outer phases agree at mid-code. Both sit 12% above mid-code
* resonance, which balances the phase error of the two MIM corners (tools/beam_table.py --tune).
.param lsh_outer=118.0p lsh_inner=102.7p
