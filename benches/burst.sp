Burst of eight beam states with the sequencer acting through d_cosim
.include ../spice/pewsteer.spice
.include receiver.spice
.include sequencer_cosim.spice

.param vdd=1.2 vcc=2.5

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* DEVICE UNDER TEST, SOURCE AT THE ANGLE OF STATE 5
Xrx rfout lna_en_a flip1_a flip2_a flip3_a flip4_a
+ code1_0_a code1_1_a code1_2_a code1_3_a code1_4_a code2_0_a code2_1_a code2_2_a code2_3_a code2_4_a
+ code3_0_a code3_1_a code3_2_a code3_3_a code3_4_a code4_0_a code4_1_a code4_2_a code4_3_a code4_4_a vdd vcc
+ receiver theta_deg={asin(3/7*sqrt(0.5))*180/3.14159265358979} tran_amp=10m

* With the XSPICE bridges in the circuit, the default charge tolerance holds the step near 3.7 ps whatever
* the maximum step. At 1e-13 C the 6 ps maximum governs, which reads the 12 GHz gain about 0.25 dB under
* the AC value (0.1 dB at the default) and saves about a third of the CPU time.
.options chgtol=1e-13
.tran 3p {t_stop} {t_record} 6p
.save v(rfout) v(sample) v(beam0) v(beam1) v(beam2) v(vdd) v(vcc) i(vvdd) i(vvcc)
+ v(xrx.src1p) v(xrx.src1m) v(xrx.src2p) v(xrx.src2m) v(xrx.src3p) v(xrx.src3m) v(xrx.src4p) v(xrx.src4m)

.control
run
let ivdd = i(vvdd)
let ivcc = i(vvcc)
let emf1 = v(xrx.src1p) - v(xrx.src1m)
let emf2 = v(xrx.src2p) - v(xrx.src2m)
let emf3 = v(xrx.src3p) - v(xrx.src3m)
let emf4 = v(xrx.src4p) - v(xrx.src4m)
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata burst.txt rfout sample beam0 beam1 beam2 vdd vcc ivdd ivcc emf1 emf2 emf3 emf4
.endc
.end
