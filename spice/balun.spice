* Stack-to-LNA balun, lumped: about 110 ohm balanced to 50 ohm single-ended, centre tap to vss
.subckt balun top bottom out vss lhalf=185p lsec=533p qwind=30
* 1.5:1 turns, primary-to-secondary coupling 0.8 and Q 30 at 12 GHz in every winding. The stack of four
* resonated ports, each loaded by its source and its own losses, is about 110 ohm, not 200 ohm.
* The primary halves couple at 0.9, so the stack ends see a low common-mode inductance to the centre tap.
* Each half is 35 pH short of 316 pH, which the summing wire of its stack end makes up.
Lpa top pa {lhalf}
Rpa pa vss {75.398e9*lhalf/qwind}
Lpb vss pb {lhalf}
Rpb pb bottom {75.398e9*lhalf/qwind}
Ls out sa {lsec}
Rs sa vss {75.398e9*lsec/qwind}
Kab Lpa Lpb 0.9
Kas Lpa Ls 0.78
Kbs Lpb Ls 0.78

* secondary tuning, about 300 fF: into 50 ohm at ss_hot the core lost 6.99 dB with 200 fF and 6.86 dB with 300 fF
Xtune out vss cap_cmim w=11u l=11u
.ends balun
