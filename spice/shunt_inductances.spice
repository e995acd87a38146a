* Slices 2 and 3 also carry A and C, whose capacitance and common-mode load retard the inner elements, so
* their inductors are smaller until inner and outer phases agree at mid-code. Both sit 12% above mid-code
* resonance of the drawn slice, which balances the phase error of the two MIM corners (tools/beam_table.py --tune).
.param lsh_outer=93.8p lsh_inner=81.6p

* Summing wire of each stack end, from the balun's pin to the elements on the bar: 50 um of TopMetal2
* at 0.7 nH/mm (layout/shifter_array.py)
.param lsum=35p
