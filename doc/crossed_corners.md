# Crossed corners

Written by `make crossed-corners` (tools/crossed_corners.py): each block's shortest bench, once, at
crossings of the specification's ranges that the locked corners leave out (`benches/crossed/`),
outside CI, with the sign-off configuration's rows. The full-chain benches simulate the extracted
core with the schematic LNA.

| Corner | MOS | vdd, vcc | Temperature | Resistors, MIM, HBT |
| --- | --- | --- | --- | --- |
| ss_cold_high | ss | 1.32 V, 2.625 V | -40 °C | wcs |
| ff_hot_low | ff | 1.08 V, 2.375 V | 105 °C | bcs |
| ss_hot_bcs | ss | 1.08 V, 2.375 V | 105 °C | bcs |
| ff_cold_wcs | ff | 1.32 V, 2.625 V | -40 °C | wcs |
| ff_hot_high | ff | 1.32 V, 2.625 V | 105 °C | bcs |

| Block | Bench | Corner | Row | Value | Limit | Result |
| --- | --- | --- | --- | --- | --- | --- |
| crossover_switch | crossover_ron | ss_cold_high | crossover_on_resistance | 3.752 ohm | at most 8 | met |
| crossover_switch | crossover_ron | ff_hot_low | crossover_on_resistance | 6.131 ohm | at most 8 | met |
| crossover_switch | crossover_ron | ss_hot_bcs | crossover_on_resistance | 6.665 ohm | at most 8 | met |
| crossover_switch | crossover_ron | ff_cold_wcs | crossover_on_resistance | 3.763 ohm | at most 8 | met |
| crossover_switch | crossover_ron | ff_hot_high | crossover_on_resistance | 5.008 ohm | at most 8 | met |
| capacitor_bank | bank_admittance | ss_cold_high | (figures) | range ±66.9 mS, LSB 4.47 mS, on/off 4.30, least Q 16.9 | | recorded |
| capacitor_bank | bank_admittance | ff_hot_low | (figures) | range ±52.2 mS, LSB 3.49 mS, on/off 3.72, least Q 12.6 | | recorded |
| capacitor_bank | bank_admittance | ss_hot_bcs | (figures) | range ±51.4 mS, LSB 3.44 mS, on/off 3.59, least Q 11.7 | | recorded |
| capacitor_bank | bank_admittance | ff_cold_wcs | (figures) | range ±67.5 mS, LSB 4.51 mS, on/off 4.43, least Q 16.8 | | recorded |
| capacitor_bank | bank_admittance | ff_hot_high | (figures) | range ±52.4 mS, LSB 3.50 mS, on/off 3.73, least Q 15.4 | | recorded |
| shifter_array | core | ss_cold_high | core_passive_loss | 5.692 dB | at most 7 | met |
| shifter_array | core | ss_cold_high | core_pair_phase_spread | 0 deg | at most 2 | met |
| shifter_array | core | ss_cold_high | core_pair_gain_spread | 0 dB | at most 0.2 | met |
| shifter_array | core | ff_hot_low | core_passive_loss | 6.169 dB | at most 7 | met |
| shifter_array | core | ff_hot_low | core_pair_phase_spread | 0 deg | at most 2 | met |
| shifter_array | core | ff_hot_low | core_pair_gain_spread | 0 dB | at most 0.2 | met |
| shifter_array | core | ss_hot_bcs | core_passive_loss | 6.316 dB | at most 7 | met |
| shifter_array | core | ss_hot_bcs | core_pair_phase_spread | 0 deg | at most 2 | met |
| shifter_array | core | ss_hot_bcs | core_pair_gain_spread | 0 dB | at most 0.2 | met |
| shifter_array | core | ff_cold_wcs | core_passive_loss | 5.669 dB | at most 7 | met |
| shifter_array | core | ff_cold_wcs | core_pair_phase_spread | 0 deg | at most 2 | met |
| shifter_array | core | ff_cold_wcs | core_pair_gain_spread | 0 dB | at most 0.2 | met |
| shifter_array | core | ff_hot_high | core_passive_loss | 5.895 dB | at most 7 | met |
| shifter_array | core | ff_hot_high | core_pair_phase_spread | 0 deg | at most 2 | met |
| shifter_array | core | ff_hot_high | core_pair_gain_spread | 0 dB | at most 0.2 | met |
| shifter_array | core_caps | ss_cold_high | core_node_a_capacitance | 243.8 fF | at most 264 | met |
| shifter_array | core_caps | ss_cold_high | core_node_c_capacitance | 243.8 fF | at most 264 | met |
| shifter_array | core_caps | ff_hot_low | core_node_a_capacitance | 255 fF | at most 264 | met |
| shifter_array | core_caps | ff_hot_low | core_node_c_capacitance | 255 fF | at most 264 | met |
| shifter_array | core_caps | ss_hot_bcs | core_node_a_capacitance | 256 fF | at most 264 | met |
| shifter_array | core_caps | ss_hot_bcs | core_node_c_capacitance | 256 fF | at most 264 | met |
| shifter_array | core_caps | ff_cold_wcs | core_node_a_capacitance | 243.4 fF | at most 264 | met |
| shifter_array | core_caps | ff_cold_wcs | core_node_c_capacitance | 243.4 fF | at most 264 | met |
| shifter_array | core_caps | ff_hot_high | core_node_a_capacitance | 254.8 fF | at most 264 | met |
| shifter_array | core_caps | ff_hot_high | core_node_c_capacitance | 254.8 fF | at most 264 | met |
| lna | stability | ss_cold_high | lna_stability | 1.531  | at least 1 | met |
| lna | stability | ff_hot_low | lna_stability | 1.66  | at least 1 | met |
| lna | stability | ss_hot_bcs | lna_stability | 1.66  | at least 1 | met |
| lna | stability | ff_cold_wcs | lna_stability | 1.531  | at least 1 | met |
| lna | stability | ff_hot_high | lna_stability | 1.66  | at least 1 | met |
| lna, lna_bias | hbt_voltage | ss_cold_high | hbt_collector_voltage | 1.32 V | at most 1.6 | met |
| lna, lna_bias | hbt_voltage | ff_hot_low | hbt_collector_voltage | 1.2 V | at most 1.6 | met |
| lna, lna_bias | hbt_voltage | ss_hot_bcs | hbt_collector_voltage | 1.181 V | at most 1.6 | met |
| lna, lna_bias | hbt_voltage | ff_cold_wcs | hbt_collector_voltage | 1.305 V | at most 1.6 | met |
| lna, lna_bias | hbt_voltage | ff_hot_high | hbt_collector_voltage | 1.398 V | at most 1.6 | met |
| lna_bias (start-up) | wake | ss_cold_high | wake_time | 9.5 ns | at most 100 | met |
| lna_bias (start-up) | wake | ff_hot_low | wake_time | 6.917 ns | at most 100 | met |
| lna_bias (start-up) | wake | ss_hot_bcs | wake_time | 7.833 ns | at most 100 | met |
| lna_bias (start-up) | wake | ff_cold_wcs | wake_time | 9.25 ns | at most 100 | met |
| lna_bias (start-up) | wake | ff_hot_high | wake_time | 6.167 ns | at most 100 | met |
| pewsteer top | gate_levels | ss_cold_high | crossover_gate_levels | 0.002311 mV | at most 10 | met |
| pewsteer top | gate_levels | ff_hot_low | crossover_gate_levels | 0.02818 mV | at most 10 | met |
| pewsteer top | gate_levels | ss_hot_bcs | crossover_gate_levels | 0.002186 mV | at most 10 | met |
| pewsteer top | gate_levels | ff_cold_wcs | crossover_gate_levels | 0.02502 mV | at most 10 | met |
| pewsteer top | gate_levels | ff_hot_high | crossover_gate_levels | 0.07429 mV | at most 10 | met |
| pewsteer top | cascade | ss_cold_high | cascade_gain | 11.96 dB | at least 3 | met |
| pewsteer top | cascade | ff_hot_low | cascade_gain | 11.16 dB | at least 3 | met |
| pewsteer top | cascade | ss_hot_bcs | cascade_gain | 10.97 dB | at least 3 | met |
| pewsteer top | cascade | ff_cold_wcs | cascade_gain | 12 dB | at least 3 | met |
| pewsteer top | cascade | ff_hot_high | cascade_gain | 11.96 dB | at least 3 | met |
