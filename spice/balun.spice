* Stack-to-LNA balun, lumped: the stack's balanced port to 50 ohm single-ended, centre tap to vss
.param balun_lhalf=120p balun_lsec=440p balun_shunt=18 balun_tune=10
.subckt balun top bottom out vss lhalf={balun_lhalf} lsec={balun_lsec} qwind=30
* Primary-to-secondary coupling 0.78 and Q 30 at 12 GHz in every winding.
* The primary halves couple at 0.9, so the stack ends see a low common-mode inductance to the centre tap.
Lpa top pa {lhalf}
Rpa pa vss {75.398e9*lhalf/qwind}
Lpb vss pb {lhalf}
Rpb pb bottom {75.398e9*lhalf/qwind}
Ls out sa {lsec}
Rs sa vss {75.398e9*lsec/qwind}
Kab Lpa Lpb 0.9
Kas Lpa Ls 0.78
Kbs Lpb Ls 0.78

* The stack's own series inductance (the summing wires) and this MIM across the primary match the stack to
* the primary. The windings stay the stack's DC path to the centre tap, so every switch source and drain sits
* at vss and a charge that the gates put onto the stack drains within a nanosecond.
Xshunt top bottom cap_cmim w={balun_shunt*1e-6} l={balun_shunt*1e-6}

* secondary tuning
Xtune out vss cap_cmim w={balun_tune*1e-6} l={balun_tune*1e-6}
.ends balun
