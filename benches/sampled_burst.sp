Sampled burst: one element alone through the eight states from the reset words, sequencer acting
.include ../spice/pewsteer.spice
.include receiver.spice
.include sequencer_cosim.spice

.param element=1

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* DEVICE UNDER TEST, ONE ANTENNA DRIVEN
Xrx rfout lna_en_a flip1_a flip2_a flip3_a flip4_a
+ code1_0_a code1_1_a code1_2_a code1_3_a code1_4_a code2_0_a code2_1_a code2_2_a code2_3_a code2_4_a
+ code3_0_a code3_1_a code3_2_a code3_3_a code3_4_a code4_0_a code4_1_a code4_2_a code4_3_a code4_4_a vdd vcc
+ receiver drive1={element==1} drive2={element==2} drive3={element==3} drive4={element==4} tran_amp=10m

* Charge tolerance and step as in the burst bench, and in the settled runs that this record is held against
.options chgtol=1e-13
.tran 3p {t_stop} {t_record} 6p
.save v(rfout) v(sample) v(beam0) v(beam1) v(beam2) v(vdd) v(xrx.xtop.b)
+ v(xrx.src1p) v(xrx.src1m) v(xrx.src2p) v(xrx.src2m) v(xrx.src3p) v(xrx.src3m) v(xrx.src4p) v(xrx.src4m)

.control
run
* the silent antennas add nothing to the sum
let emf = v(xrx.src1p) - v(xrx.src1m) + v(xrx.src2p) - v(xrx.src2m) + v(xrx.src3p) - v(xrx.src3m)
+ + v(xrx.src4p) - v(xrx.src4m)
let stack = v(xrx.xtop.b)
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata sampled.txt rfout emf sample beam0 beam1 beam2 vdd stack
.endc
.end
