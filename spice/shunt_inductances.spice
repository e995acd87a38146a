* The outer inductors resonate a slice at mid-code. Slices 2 and 3 also carry A and C, whose capacitance
* and common-mode load retard the inner elements, so their inductors are smaller until both phases agree.
.param lsh_outer=106.1p lsh_inner=92.3p
