* Ideal stand-in for capacitor_bank with known values: bit k is 2^k x 40 fF behind a
* switch of 20/2^k ohm, 500 fF with 5 ohm sits across p and n, and p and n have 25 fF
* and 200 fF to ground. Each switch is a conductance set by its code line.
.subckt capacitor_bank p n code0 code1 code2 code3 code4 vdd vss
C0 p x0 40f
B0 x0 n i=v(x0,n)*(v(code0,vss) > 0.6 ? 1/20 : 1e-15)
C1 p x1 80f
B1 x1 n i=v(x1,n)*(v(code1,vss) > 0.6 ? 1/10 : 1e-15)
C2 p x2 160f
B2 x2 n i=v(x2,n)*(v(code2,vss) > 0.6 ? 1/5 : 1e-15)
C3 p x3 320f
B3 x3 n i=v(x3,n)*(v(code3,vss) > 0.6 ? 1/2.5 : 1e-15)
C4 p x4 640f
B4 x4 n i=v(x4,n)*(v(code4,vss) > 0.6 ? 1/1.25 : 1e-15)
CF p f 500f
RF f n 5
CP p vss 25f
CN n vss 200f
.ends
