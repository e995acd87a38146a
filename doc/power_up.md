# First burst after power-up

Written by `tools/power_up.py` (`make power-up`) on revision c289a3a; do not edit. Each case ramps both supplies from 0 with every control line low and the LNA asleep (`benches/power_up.sp`), then runs the `sampled` bench with its bursts starting from the core's nodes that are still settling, held at their power-up level at the burst deck's time 0. The burst's `start` follows 25 ns later and its first state 65 ns later. Loss and phase error are the `sampled` bench's figures, against each state held from its own operating point; the rows allow 7 dB and 2 degrees.

| Corner | Supply rise | From the rise to the burst deck's time 0 | Loss while sampled, dB | Worst phase error, deg | Both rows |
| --- | --- | --- | --- | --- | --- |
| ss_cold | 1 ns | 0.25 µs | 5.379 | -3.46 | missed |
| ss_cold | 1 ns | 0.5 µs | 5.369 | -1.45 | met |
| tt | 1 ns | 0.5 µs | 5.147 | -0.86 | met |
| ss_hot | 1 ns | 0.5 µs | 5.934 | -1.22 | met |
| ff_cold | 1 ns | 0.5 µs | 5.296 | -0.37 | met |
| ss_cold | 1000 ns | 1.5 µs | 5.361 | -0.51 | met |
