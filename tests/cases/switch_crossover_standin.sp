* Ideal stand-in for crossover_switch with known values: straight arms 2 ohm with 70 fF
* when off, cross arms 3 ohm with 50 fF when off, 10/20/30/40 fF and 10 k/20 k to ground.
* Each arm is a conductance set by its control line.
.subckt crossover_switch inp inn outp outn flip flip_b vdd vss
B1 inp outp i=v(inp,outp)*(v(flip_b,vss) > 0.6 ? 1/2 : 1e-15)
B2 inn outn i=v(inn,outn)*(v(flip_b,vss) > 0.6 ? 1/2 : 1e-15)
B3 inp outn i=v(inp,outn)*(v(flip,vss) > 0.6 ? 1/3 : 1e-15)
B4 inn outp i=v(inn,outp)*(v(flip,vss) > 0.6 ? 1/3 : 1e-15)
C1 inp outp 70f
C2 inn outn 70f
C3 inp outn 50f
C4 inn outp 50f
C5 inp vss 10f
C6 inn vss 20f
C7 outp vss 30f
C8 outn vss 40f
R1 outp vss 10k
R2 outn vss 20k
.ends
