* One phase shifter slice: crossover on the antenna side, bank across the stack side
.subckt phase_shifter ap an sp sn flip flip_b code0 code1 code2 code3 code4 vss
Xcross ap an sp sn flip flip_b vss crossover_switch
Xbank sp sn code0 code1 code2 code3 code4 vss capacitor_bank
.ends phase_shifter
