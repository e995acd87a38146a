Pewsteer LNA wake from lna_en to cascade gain within 1 dB of final, with the sleep state before it
.include ../spice/pewsteer.spice
.include ../spice/beam_table.spice
.include antennas.spice
.include table_top.spice

* four sources of 3.16 mV open circuit offer -40 dBm together, far below compression
.param state=5 from_state={state} to_state={state} t_change=1n t_edge=100p
.param drive1=1 drive2=1 drive3=1 drive4=1 ac_amp=1 tran_amp=3.16m
.param theta_deg={asin((2*state-7)/7*sin(3.14159265/4))*180/3.14159265}

Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}
Vlna_en lna_en_src 0 pwl(0 0 5n 0 5.1n {vdd})
Rlna_en lna_en_src lna_en 100
Rload rfout 0 50

* Trapezoidal steps of 6 ps at most, with the default reltol, keep the whole top within its CPU
* budget and the 12 GHz gain within 0.3 dB of the AC value. Gear at this step damps the Q 30
* passives by about 2.5 dB. Gain is read against its own final value, so what is left cancels.
.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 6p 70n 0 6p
let out = v(rfout)
let supply = -i(vvcc)
let enable = v(lna_en)
wrdata wake.txt out supply enable
.endc
.end
