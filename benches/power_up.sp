Power-up: the supplies rise from 0 with every control line low and the LNA asleep, as before a first burst
.include ../spice/pewsteer.spice
.include receiver.spice

.param t_rise=1n t_ready=2u

* SUPPLIES RISING FROM 0
Vvdd vdd 0 pwl(0 0 {t_rise} {vdd})
Vvcc vcc 0 pwl(0 0 {t_rise} {vcc})

* RESET WORDS AND LNA ASLEEP, AS THE SEQUENCER HOLDS THEM BETWEEN BURSTS
Vlow low 0 0
Xrx rfout low low low low low low low low low low low low low low low low low low low low
+ low low low low low vdd vcc receiver drive1=0 drive2=0 drive3=0 drive4=0 tran_amp=0

* every node at t_ready, for the first burst to start from, and at its operating point once settled
.tran 1n {t_ready} {t_ready - 2n} 2n

.control
run
set filetype=ascii
write power_up.raw
op
write settled.raw
.endc
.end
