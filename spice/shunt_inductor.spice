* Shunt inductor across one slice's stack-side port: the drawn coil with its lead, and a plain lumped inductor
.include inductor_parts.spice

* Coil with its lead. The lead's inductance and resistance are split in halves at the two ends, so the part
* stays symmetric on the balanced port. Each end of the coil holds half of the drawn TopMetal2 to substrate.
.subckt shunt_inductor p n l=150p q=15
Llead_p p lead_p {wire_l_scale*coil_lead_l/2}
Rlead_p lead_p end_p {coil_lead_r/2} tc1={coil_wire_tc1}
+ scale={wire_corner>0?coil_lead_r_high/coil_lead_r:(wire_corner<0?coil_lead_r_low/coil_lead_r:1)}
Csub_p end_p 0 {coil_csub}

* series loss for the stated Q at 12 GHz
Lmain end_p mid {l}
Rloss mid end_n {75.398e9*l/q}

Csub_n end_n 0 {coil_csub}
Rlead_n end_n lead_n {coil_lead_r/2} tc1={coil_wire_tc1}
+ scale={wire_corner>0?coil_lead_r_high/coil_lead_r:(wire_corner<0?coil_lead_r_low/coil_lead_r:1)}
Llead_n lead_n n {wire_l_scale*coil_lead_l/2}
.ends shunt_inductor

* Lumped inductor with series loss for the stated Q at 12 GHz, for wiring that has no drawn coil
.subckt lumped_inductor p n l=150p q=15
Lmain p mid {l}
Rloss mid n {75.398e9*l/q}
.ends lumped_inductor
