* Stack-to-LNA balun, lumped: the stack's balanced port to 50 ohm single-ended, centre tap to vss
.subckt balun top bottom out vss lhalf=185p lsec=533p qwind=30
* Primary-to-secondary coupling 0.78 and Q 30 at 12 GHz in every winding.
* The primary halves couple at 0.9, so the stack ends see a low common-mode inductance to the centre tap.
* Each half, with the 35 pH summing wire of its stack end, resonates the stack ends of the drawn slices:
* at ss_hot the core lost 7.30 dB into 50 ohm with the released 276 pH and 6.64 dB with 185 pH.
Lpa top pa {lhalf}
Rpa pa vss {75.398e9*lhalf/qwind}
Lpb vss pb {lhalf}
Rpb pb bottom {75.398e9*lhalf/qwind}
Ls out sa {lsec}
Rs sa vss {75.398e9*lsec/qwind}
Kab Lpa Lpb 0.9
Kas Lpa Ls 0.78
Kbs Lpb Ls 0.78

* secondary tuning, about 180 fF: with 13 and 15 um the full chain lost 6.58 and 6.93 dB at ss_hot, 6.46 dB with 11 um
Xtune out vss cap_cmim w=11u l=11u
.ends balun
