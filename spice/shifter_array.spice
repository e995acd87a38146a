* Four slices in series from top to bottom
.include phase_shifter.spice

.subckt shifter_array a1p a1n a2p a2n a3p a3n a4p a4n top A B C bottom
+ flip1 flip2 flip3 flip4 flip_b1 flip_b2 flip_b3 flip_b4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4 vdd vss
* Each bank's switch side (sn) faces a stack end in slices 1 and 4 and node B in slices 2 and 3,
* so slices 1 and 3 sit upside down in the stack. The table takes up their 180 degrees.
Xslice1 a1p a1n A top flip1 flip_b1 code1_0 code1_1 code1_2 code1_3 code1_4 vdd vss phase_shifter
Xslice2 a2p a2n A B flip2 flip_b2 code2_0 code2_1 code2_2 code2_3 code2_4 vdd vss phase_shifter
Xslice3 a3p a3n C B flip3 flip_b3 code3_0 code3_1 code3_2 code3_3 code3_4 vdd vss phase_shifter
Xslice4 a4p a4n C bottom flip4 flip_b4 code4_0 code4_1 code4_2 code4_3 code4_4 vdd vss phase_shifter

.ends shifter_array
