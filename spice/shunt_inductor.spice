* Shunt inductor across one slice's stack-side port, lumped
.subckt shunt_inductor p n l=150p q=15
* series loss for the stated Q at 12 GHz
Lmain p mid {l}
Rloss mid n {75.398e9*l/q}
.ends shunt_inductor
