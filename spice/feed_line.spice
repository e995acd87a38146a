* Board feed line, lumped
.subckt feed_line inp inn outp outn vss xl=43.3 bend=11.547m qline=30 rcm=370
* One pi section of a 50 ohm differential line, 60 degrees at 12 GHz, with Q 30 in every L and C.
* Series X = Z0 sin(60 deg) = 43.3 ohm, split over both legs. End susceptance tan(30 deg)/Z0 = 11.5 mS.
Lp inp midp {xl/2/75.398e9}
Rp midp outp {xl/2/qline}
Ln inn midn {xl/2/75.398e9}
Rn midn outn {xl/2/qline}

* antenna end, differential only
Cin inp cinr {bend/75.398e9}
Rcin cinr inn {1/(bend*qline)}

* chip end: two halves to the port's centre, which reaches ground through the common-mode resistance
Coutp outp coutp {2*bend/75.398e9}
Rcoutp coutp cm {1/(2*bend*qline)}
Coutn outn coutn {2*bend/75.398e9}
Rcoutn coutn cm {1/(2*bend*qline)}
Rcm cm vss {rcm}
.ends feed_line
