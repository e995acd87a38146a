* Stack-to-LNA balun, lumped: the stack's balanced port to 50 ohm single-ended, centre tap to vss
.param balun_lhalf=185p balun_series=16 balun_tune=8
.subckt balun top bottom out vss lhalf={balun_lhalf} lsec=533p qwind=30
* Primary-to-secondary coupling 0.78 and Q 30 at 12 GHz in every winding.
* The primary halves couple at 0.9, so the stack ends see a low common-mode inductance to the centre tap.
Lpa top_series pa {lhalf}
Rpa pa vss {75.398e9*lhalf/qwind}
Lpb vss pb {lhalf}
Rpb pb bottom_series {75.398e9*lhalf/qwind}
Ls out sa {lsec}
Rs sa vss {75.398e9*lsec/qwind}
Kab Lpa Lpb 0.9
Kas Lpa Ls 0.78
Kbs Lpb Ls 0.78

* A MIM in series with each primary half resonates the stack's own series inductance, which runs the core's
* height (the summing wires) and is larger than the primary that the match needs.
Xseries_top top top_series cap_cmim w={balun_series*1e-6} l={balun_series*1e-6}
Xseries_bottom bottom_series bottom cap_cmim w={balun_series*1e-6} l={balun_series*1e-6}

* secondary tuning
Xtune out vss cap_cmim w={balun_tune*1e-6} l={balun_tune*1e-6}
.ends balun
