* One phase shifter slice: crossover on the antenna side, bank across the stack side
.subckt phase_shifter ap an sp sn flip flip_b code0 code1 code2 code3 code4 vdd vss
Xcross ap an sp sn flip flip_b vdd vss crossover_switch
Xbank sp sn code0 code1 code2 code3 code4 vdd vss capacitor_bank
.ends phase_shifter
