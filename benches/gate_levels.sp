Pewsteer crossover gates: every gate at 0 V or vdd in both flip states
.include ../spice/pewsteer.spice
.include antennas.spice

.param flip_all=0 theta_deg=0 drive1=0 drive2=0 drive3=0 drive4=0 ac_amp=0 tran_amp=0
Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}
Vlna_en lna_en_src 0 dc {vdd}
Rlna_en lna_en_src lna_en 100
Rload rfout 0 50
Vflip1 s_flip1 0 dc {vdd*flip_all}
Rflip1 s_flip1 flip1 100
Vflip2 s_flip2 0 dc {vdd*flip_all}
Rflip2 s_flip2 flip2 100
Vflip3 s_flip3 0 dc {vdd*flip_all}
Rflip3 s_flip3 flip3 100
Vflip4 s_flip4 0 dc {vdd*flip_all}
Rflip4 s_flip4 flip4 100
Vcode1_0 s_code1_0 0 dc {0}
Rcode1_0 s_code1_0 code1_0 100
Vcode1_1 s_code1_1 0 dc {0}
Rcode1_1 s_code1_1 code1_1 100
Vcode1_2 s_code1_2 0 dc {0}
Rcode1_2 s_code1_2 code1_2 100
Vcode1_3 s_code1_3 0 dc {0}
Rcode1_3 s_code1_3 code1_3 100
Vcode1_4 s_code1_4 0 dc {vdd}
Rcode1_4 s_code1_4 code1_4 100
Vcode2_0 s_code2_0 0 dc {0}
Rcode2_0 s_code2_0 code2_0 100
Vcode2_1 s_code2_1 0 dc {0}
Rcode2_1 s_code2_1 code2_1 100
Vcode2_2 s_code2_2 0 dc {0}
Rcode2_2 s_code2_2 code2_2 100
Vcode2_3 s_code2_3 0 dc {0}
Rcode2_3 s_code2_3 code2_3 100
Vcode2_4 s_code2_4 0 dc {vdd}
Rcode2_4 s_code2_4 code2_4 100
Vcode3_0 s_code3_0 0 dc {0}
Rcode3_0 s_code3_0 code3_0 100
Vcode3_1 s_code3_1 0 dc {0}
Rcode3_1 s_code3_1 code3_1 100
Vcode3_2 s_code3_2 0 dc {0}
Rcode3_2 s_code3_2 code3_2 100
Vcode3_3 s_code3_3 0 dc {0}
Rcode3_3 s_code3_3 code3_3 100
Vcode3_4 s_code3_4 0 dc {vdd}
Rcode3_4 s_code3_4 code3_4 100
Vcode4_0 s_code4_0 0 dc {0}
Rcode4_0 s_code4_0 code4_0 100
Vcode4_1 s_code4_1 0 dc {0}
Rcode4_1 s_code4_1 code4_1 100
Vcode4_2 s_code4_2 0 dc {0}
Rcode4_2 s_code4_2 code4_2 100
Vcode4_3 s_code4_3 0 dc {0}
Rcode4_3 s_code4_3 code4_3 100
Vcode4_4 s_code4_4 0 dc {vdd}
Rcode4_4 s_code4_4 code4_4 100

Xtop a1p a1n a2p a2n a3p a3n a4p a4n rfout flip1 flip2 flip3 flip4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4
+ lna_en vdd vcc 0 pewsteer

* The core is drawn and extracted flat, so its gates are read at its control ports. Each gate hangs on
* its port through a resistor that carries no DC current, so the two stand at the same level.
.control
set num_threads=1
let worst = 0
let flip = 0
while flip < 2
  alterparam flip_all = $&flip
  reset
  op
  let error = abs(v(xtop.flip_b1_d) - (1-flip)*v(vdd))*1000
  echo GATE $&flip flip_b1_d $&error
  if error > worst
    let worst = error
  end
  let error = abs(v(xtop.flip1_d) - flip*v(vdd))*1000
  echo GATE $&flip flip1_d $&error
  if error > worst
    let worst = error
  end
  let error = abs(v(xtop.flip_b2_d) - (1-flip)*v(vdd))*1000
  echo GATE $&flip flip_b2_d $&error
  if error > worst
    let worst = error
  end
  let error = abs(v(xtop.flip2_d) - flip*v(vdd))*1000
  echo GATE $&flip flip2_d $&error
  if error > worst
    let worst = error
  end
  let error = abs(v(xtop.flip_b3_d) - (1-flip)*v(vdd))*1000
  echo GATE $&flip flip_b3_d $&error
  if error > worst
    let worst = error
  end
  let error = abs(v(xtop.flip3_d) - flip*v(vdd))*1000
  echo GATE $&flip flip3_d $&error
  if error > worst
    let worst = error
  end
  let error = abs(v(xtop.flip_b4_d) - (1-flip)*v(vdd))*1000
  echo GATE $&flip flip_b4_d $&error
  if error > worst
    let worst = error
  end
  let error = abs(v(xtop.flip4_d) - flip*v(vdd))*1000
  echo GATE $&flip flip4_d $&error
  if error > worst
    let worst = error
  end
  destroy all
  let flip = flip + 1
end
echo gate_error_mv = $&worst
.endc
.end
