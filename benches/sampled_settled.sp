Sampled burst's reference: one element alone in each table state, held from its own operating point
.include ../spice/pewsteer.spice
.include ../spice/beam_table.spice
.include receiver.spice

.param element=1 state=0

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* CONTROL LEVELS OF THE STATE, LNA ON
Vlna_en lna_en_a 0 {vdd}
Vflip1 flip1_a 0 {vdd*t_flip1}
Vflip2 flip2_a 0 {vdd*t_flip2}
Vflip3 flip3_a 0 {vdd*t_flip3}
Vflip4 flip4_a 0 {vdd*t_flip4}
Vcode1_0 code1_0_a 0 {vdd*t_code1_0}
Vcode1_1 code1_1_a 0 {vdd*t_code1_1}
Vcode1_2 code1_2_a 0 {vdd*t_code1_2}
Vcode1_3 code1_3_a 0 {vdd*t_code1_3}
Vcode1_4 code1_4_a 0 {vdd*t_code1_4}
Vcode2_0 code2_0_a 0 {vdd*t_code2_0}
Vcode2_1 code2_1_a 0 {vdd*t_code2_1}
Vcode2_2 code2_2_a 0 {vdd*t_code2_2}
Vcode2_3 code2_3_a 0 {vdd*t_code2_3}
Vcode2_4 code2_4_a 0 {vdd*t_code2_4}
Vcode3_0 code3_0_a 0 {vdd*t_code3_0}
Vcode3_1 code3_1_a 0 {vdd*t_code3_1}
Vcode3_2 code3_2_a 0 {vdd*t_code3_2}
Vcode3_3 code3_3_a 0 {vdd*t_code3_3}
Vcode3_4 code3_4_a 0 {vdd*t_code3_4}
Vcode4_0 code4_0_a 0 {vdd*t_code4_0}
Vcode4_1 code4_1_a 0 {vdd*t_code4_1}
Vcode4_2 code4_2_a 0 {vdd*t_code4_2}
Vcode4_3 code4_3_a 0 {vdd*t_code4_3}
Vcode4_4 code4_4_a 0 {vdd*t_code4_4}

* DEVICE UNDER TEST, ONE ANTENNA DRIVEN
Xrx rfout lna_en_a flip1_a flip2_a flip3_a flip4_a
+ code1_0_a code1_1_a code1_2_a code1_3_a code1_4_a code2_0_a code2_1_a code2_2_a code2_3_a code2_4_a
+ code3_0_a code3_1_a code3_2_a code3_3_a code3_4_a code4_0_a code4_1_a code4_2_a code4_3_a code4_4_a vdd vcc
+ receiver drive1={element==1} drive2={element==2} drive3={element==3} drive4={element==4} tran_amp=10m

* Same step control as the burst, so that both records carry the same error of the integration at 12 GHz
.options chgtol=1e-13

.control
let state = 0
while state < 8
  alterparam state = $&state
  reset

  * AC AT THE LNA INPUT
  ac lin 1 12g 12g
  let vin = v(xrx.xtop.lna_in)
  let iin = -l.xrx.xtop.xbalun.ls#branch
  let vre = real(vin)
  let vim = imag(vin)
  let ire = real(iin)
  let iim = imag(iin)
  echo SETTLED $&state $&vre $&vim $&ire $&iim
  destroy all

  * TRANSIENT AT THE SAME STEP AS THE BURST
  tran 3p 3n 0 6p
  let emf = v(xrx.src1p) - v(xrx.src1m) + v(xrx.src2p) - v(xrx.src2m) + v(xrx.src3p) - v(xrx.src3m)
  + + v(xrx.src4p) - v(xrx.src4m)
  set numdgt=10
  set wr_singlescale
  set wr_vecnames
  wrdata settled{$&state}.txt rfout emf
  destroy all
  let state = state + 1
end
.endc
.end
