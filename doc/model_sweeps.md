# Model sweeps

Written by `make sweeps` (tools/model_sweeps.py) from the real-number model with this revision's
block parameters at each corner (extracted core, schematic LNA, lumped passives). It is a record, not
a sign-off: CI does not run it. A state misses where its gain at its own angle is less than 1 dB above
every other state's there, or under the 3 dB of the cascade gain row.

## At 12 GHz

| Corner | State | Angle | Beam peak | Gain at its angle | Selectivity | Result |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | -45.0° | -39.0° | 11.80 dB | 1.13 dB | met |
| tt | 1 | -30.3° | -30.5° | 12.57 dB | 1.41 dB | met |
| tt | 2 | -17.6° | -22.0° | 11.91 dB | 1.48 dB | met |
| tt | 3 | -5.8° | -3.5° | 12.01 dB | 1.14 dB | met |
| tt | 4 | +5.8° | +3.5° | 12.01 dB | 1.14 dB | met |
| tt | 5 | +17.6° | +22.0° | 11.91 dB | 1.48 dB | met |
| tt | 6 | +30.3° | +30.5° | 12.57 dB | 1.41 dB | met |
| tt | 7 | +45.0° | +39.0° | 11.80 dB | 1.13 dB | met |
| ss_cold | 0 | -45.0° | -39.5° | 11.19 dB | 1.19 dB | met |
| ss_cold | 1 | -30.3° | -30.0° | 12.07 dB | 1.73 dB | met |
| ss_cold | 2 | -17.6° | -21.5° | 11.28 dB | 1.11 dB | met |
| ss_cold | 3 | -5.8° | -4.0° | 11.40 dB | 1.33 dB | met |
| ss_cold | 4 | +5.8° | +4.0° | 11.40 dB | 1.33 dB | met |
| ss_cold | 5 | +17.6° | +21.5° | 11.28 dB | 1.11 dB | met |
| ss_cold | 6 | +30.3° | +30.0° | 12.07 dB | 1.73 dB | met |
| ss_cold | 7 | +45.0° | +39.5° | 11.19 dB | 1.19 dB | met |
| ss_hot | 0 | -45.0° | -39.0° | 8.88 dB | 0.99 dB | missed |
| ss_hot | 1 | -30.3° | -30.5° | 9.83 dB | 1.56 dB | met |
| ss_hot | 2 | -17.6° | -22.0° | 8.98 dB | 1.23 dB | met |
| ss_hot | 3 | -5.8° | -2.5° | 8.97 dB | 0.90 dB | missed |
| ss_hot | 4 | +5.8° | +2.5° | 8.97 dB | 0.90 dB | missed |
| ss_hot | 5 | +17.6° | +22.0° | 8.98 dB | 1.23 dB | met |
| ss_hot | 6 | +30.3° | +30.5° | 9.83 dB | 1.56 dB | met |
| ss_hot | 7 | +45.0° | +39.0° | 8.88 dB | 0.99 dB | missed |
| ff_cold | 0 | -45.0° | -38.5° | 13.91 dB | 1.54 dB | met |
| ff_cold | 1 | -30.3° | -31.0° | 14.15 dB | 0.75 dB | missed |
| ff_cold | 2 | -17.6° | -22.0° | 14.02 dB | 2.08 dB | met |
| ff_cold | 3 | -5.8° | -4.5° | 14.31 dB | 1.43 dB | met |
| ff_cold | 4 | +5.8° | +4.5° | 14.31 dB | 1.43 dB | met |
| ff_cold | 5 | +17.6° | +22.0° | 14.02 dB | 2.08 dB | met |
| ff_cold | 6 | +30.3° | +31.0° | 14.15 dB | 0.75 dB | missed |
| ff_cold | 7 | +45.0° | +38.5° | 13.91 dB | 1.54 dB | met |

## Worst-state gain at each state's own angle against frequency

| Corner | 10 GHz | 10.5 GHz | 11 GHz | 11.5 GHz | 12 GHz | 12.5 GHz | 13 GHz | 13.5 GHz | 14 GHz | Band at 3 dB or more |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11.38 | 12.12 | 12.45 | 12.33 | 11.80 | 10.70 | 9.42 | 8.00 | 6.44 | 10 to 14 GHz |
| ss_cold | 11.69 | 12.18 | 12.13 | 11.81 | 11.19 | 10.09 | 8.83 | 7.46 | 6.00 | 10 to 14 GHz |
| ss_hot | 9.35 | 9.65 | 9.66 | 9.43 | 8.88 | 7.75 | 6.38 | 4.79 | 2.98 | 10 to 13.75 GHz |
| ff_cold | 11.69 | 13.11 | 13.85 | 14.13 | 13.91 | 12.85 | 11.53 | 10.10 | 8.61 | 10 to 14 GHz |
