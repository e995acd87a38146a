# Model sweeps

Written by `make sweeps` (tools/model_sweeps.py) from the real-number model with this revision's
block parameters at each corner (extracted core, schematic LNA, lumped passives). It is a record, not
a sign-off: CI does not run it. A state misses where its gain at its own angle is less than 1 dB above
every other state's there, or under the 3 dB of the cascade gain row.

## At 12 GHz

| Corner | State | Angle | Beam peak | Gain at its angle | Selectivity | Result |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | -45.0° | -39.0° | 11.80 dB | 1.03 dB | met |
| tt | 1 | -30.3° | -31.5° | 12.49 dB | 1.37 dB | met |
| tt | 2 | -17.6° | -22.0° | 11.90 dB | 1.73 dB | met |
| tt | 3 | -5.8° | -3.5° | 12.00 dB | 1.16 dB | met |
| tt | 4 | +5.8° | +3.5° | 12.00 dB | 1.16 dB | met |
| tt | 5 | +17.6° | +22.0° | 11.90 dB | 1.73 dB | met |
| tt | 6 | +30.3° | +31.5° | 12.49 dB | 1.37 dB | met |
| tt | 7 | +45.0° | +39.0° | 11.80 dB | 1.03 dB | met |
| ss_cold | 0 | -45.0° | -39.5° | 11.18 dB | 1.04 dB | met |
| ss_cold | 1 | -30.3° | -30.5° | 12.03 dB | 1.73 dB | met |
| ss_cold | 2 | -17.6° | -21.5° | 11.27 dB | 1.34 dB | met |
| ss_cold | 3 | -5.8° | -4.5° | 11.37 dB | 1.38 dB | met |
| ss_cold | 4 | +5.8° | +4.5° | 11.37 dB | 1.38 dB | met |
| ss_cold | 5 | +17.6° | +21.5° | 11.27 dB | 1.34 dB | met |
| ss_cold | 6 | +30.3° | +30.5° | 12.03 dB | 1.73 dB | met |
| ss_cold | 7 | +45.0° | +39.5° | 11.18 dB | 1.04 dB | met |
| ss_hot | 0 | -45.0° | -39.0° | 8.87 dB | 0.84 dB | missed |
| ss_hot | 1 | -30.3° | -31.0° | 9.79 dB | 1.57 dB | met |
| ss_hot | 2 | -17.6° | -22.0° | 8.97 dB | 1.46 dB | met |
| ss_hot | 3 | -5.8° | -3.0° | 8.94 dB | 0.97 dB | missed |
| ss_hot | 4 | +5.8° | +3.0° | 8.94 dB | 0.97 dB | missed |
| ss_hot | 5 | +17.6° | +22.0° | 8.97 dB | 1.46 dB | met |
| ss_hot | 6 | +30.3° | +31.0° | 9.79 dB | 1.57 dB | met |
| ss_hot | 7 | +45.0° | +39.0° | 8.87 dB | 0.84 dB | missed |
| ff_cold | 0 | -45.0° | -38.5° | 13.91 dB | 1.48 dB | met |
| ff_cold | 1 | -30.3° | -31.5° | 14.06 dB | 0.70 dB | missed |
| ff_cold | 2 | -17.6° | -22.0° | 14.02 dB | 2.04 dB | met |
| ff_cold | 3 | -5.8° | -4.5° | 14.31 dB | 1.39 dB | met |
| ff_cold | 4 | +5.8° | +4.5° | 14.31 dB | 1.39 dB | met |
| ff_cold | 5 | +17.6° | +22.0° | 14.02 dB | 2.04 dB | met |
| ff_cold | 6 | +30.3° | +31.5° | 14.06 dB | 0.70 dB | missed |
| ff_cold | 7 | +45.0° | +38.5° | 13.91 dB | 1.48 dB | met |

## Worst-state gain at each state's own angle against frequency

| Corner | 10 GHz | 10.5 GHz | 11 GHz | 11.5 GHz | 12 GHz | 12.5 GHz | 13 GHz | 13.5 GHz | 14 GHz | Band at 3 dB or more |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11.28 | 12.03 | 12.40 | 12.32 | 11.80 | 10.70 | 9.42 | 8.00 | 6.46 | 10 to 14 GHz |
| ss_cold | 11.58 | 12.07 | 12.12 | 11.81 | 11.18 | 10.08 | 8.82 | 7.46 | 6.02 | 10 to 14 GHz |
| ss_hot | 9.25 | 9.63 | 9.66 | 9.43 | 8.87 | 7.75 | 6.38 | 4.80 | 3.03 | 10 to 14 GHz |
| ff_cold | 11.57 | 13.00 | 13.76 | 14.04 | 13.91 | 12.85 | 11.53 | 10.10 | 8.62 | 10 to 14 GHz |
