Pewsteer steering: output phase settling after the table's largest control change
.include ../spice/pewsteer.spice
.include ../spice/beam_table.spice
.include antennas.spice
.include table_top.spice

* One antenna at a time drives, the other three stay silent but terminated, so that opposite
* settling errors of symmetric elements cannot cancel in the sum.
.param state=0 from_state={steer_from} to_state={steer_to} t_change=1n t_edge=100p
.param drive1=1 drive2=0 drive3=0 drive4=0 ac_amp=0 tran_amp=0.02
.param theta_deg=0

Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}
Vlna_en lna_en_src 0 dc {vdd}
Rlna_en lna_en_src lna_en 100
Rload rfout 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alterparam drive1 = 1
alterparam drive2 = 0
alterparam drive3 = 0
alterparam drive4 = 0
reset
tran 2p 22n 0 6p
wrdata steer_element1.txt v(rfout)
destroy all

alterparam drive1 = 0
alterparam drive2 = 1
alterparam drive3 = 0
alterparam drive4 = 0
reset
tran 2p 22n 0 6p
wrdata steer_element2.txt v(rfout)
destroy all

alterparam drive1 = 0
alterparam drive2 = 0
alterparam drive3 = 1
alterparam drive4 = 0
reset
tran 2p 22n 0 6p
wrdata steer_element3.txt v(rfout)
destroy all

alterparam drive1 = 0
alterparam drive2 = 0
alterparam drive3 = 0
alterparam drive4 = 1
reset
tran 2p 22n 0 6p
wrdata steer_element4.txt v(rfout)
destroy all
.endc
.end
