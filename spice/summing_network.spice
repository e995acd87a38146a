* Shunt inductors across the core's stack nodes, and the summing wires from the stack ends to the balun
.include shunt_inductor.spice
.include shunt_inductances.spice

.subckt summing_network top A B C bottom pin_top pin_bottom
* At the slice pitch, neighbouring coils couple at k = -0.0016 (coil_k12 in inductor_parts.spice). That is
* under the 0.005 worth a K element, so the coils are left uncoupled.
Xlsh1 top A shunt_inductor l={lsh_outer}
Xlsh2 A B shunt_inductor l={lsh_inner}
Xlsh3 B C shunt_inductor l={lsh_inner}
Xlsh4 C bottom shunt_inductor l={lsh_outer}

* Each stack end carries half the stack's own series inductance, from the drawn sheets and manifolds that
* take the stack current through the four ports (shunt_inductances.spice). Top metal, so Q 30 like the
* balun; no drawn coil, so the plain lumped inductor, without lead or substrate capacitance.
Xwire_top top pin_top lumped_inductor l={lsum} q=30
Xwire_bottom bottom pin_bottom lumped_inductor l={lsum} q=30
.ends summing_network
