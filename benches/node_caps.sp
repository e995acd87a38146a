Pewsteer core: capacitance of the stack nodes to ground at 12 GHz, every beam state
.include ../spice/shifter_array.spice
.include ../spice/beam_table.spice

.param state=0

* Every port moves with the same 1 V, so only capacitance to ground draws current.
Va1p a1p 0 dc 0 ac 1
Va1n a1n 0 dc 0 ac 1
Va2p a2p 0 dc 0 ac 1
Va2n a2n 0 dc 0 ac 1
Va3p a3p 0 dc 0 ac 1
Va3n a3n 0 dc 0 ac 1
Va4p a4p 0 dc 0 ac 1
Va4n a4n 0 dc 0 ac 1
Vtop top 0 dc 0 ac 1
VA A 0 dc 0 ac 1
VB B 0 dc 0 ac 1
VC C 0 dc 0 ac 1
Vbottom bottom 0 dc 0 ac 1

Vvdd vdd 0 dc {vdd}
Vflip1 s_flip1 0 dc {vdd*t_flip1}
Rflip1 s_flip1 flip1 100
Vflipb1 s_flipb1 0 dc {vdd*(1-t_flip1)}
Rflipb1 s_flipb1 flip_b1 100
Vcode1_0 s_code1_0 0 dc {vdd*t_code1_0}
Rcode1_0 s_code1_0 code1_0 100
Vcode1_1 s_code1_1 0 dc {vdd*t_code1_1}
Rcode1_1 s_code1_1 code1_1 100
Vcode1_2 s_code1_2 0 dc {vdd*t_code1_2}
Rcode1_2 s_code1_2 code1_2 100
Vcode1_3 s_code1_3 0 dc {vdd*t_code1_3}
Rcode1_3 s_code1_3 code1_3 100
Vcode1_4 s_code1_4 0 dc {vdd*t_code1_4}
Rcode1_4 s_code1_4 code1_4 100
Vflip2 s_flip2 0 dc {vdd*t_flip2}
Rflip2 s_flip2 flip2 100
Vflipb2 s_flipb2 0 dc {vdd*(1-t_flip2)}
Rflipb2 s_flipb2 flip_b2 100
Vcode2_0 s_code2_0 0 dc {vdd*t_code2_0}
Rcode2_0 s_code2_0 code2_0 100
Vcode2_1 s_code2_1 0 dc {vdd*t_code2_1}
Rcode2_1 s_code2_1 code2_1 100
Vcode2_2 s_code2_2 0 dc {vdd*t_code2_2}
Rcode2_2 s_code2_2 code2_2 100
Vcode2_3 s_code2_3 0 dc {vdd*t_code2_3}
Rcode2_3 s_code2_3 code2_3 100
Vcode2_4 s_code2_4 0 dc {vdd*t_code2_4}
Rcode2_4 s_code2_4 code2_4 100
Vflip3 s_flip3 0 dc {vdd*t_flip3}
Rflip3 s_flip3 flip3 100
Vflipb3 s_flipb3 0 dc {vdd*(1-t_flip3)}
Rflipb3 s_flipb3 flip_b3 100
Vcode3_0 s_code3_0 0 dc {vdd*t_code3_0}
Rcode3_0 s_code3_0 code3_0 100
Vcode3_1 s_code3_1 0 dc {vdd*t_code3_1}
Rcode3_1 s_code3_1 code3_1 100
Vcode3_2 s_code3_2 0 dc {vdd*t_code3_2}
Rcode3_2 s_code3_2 code3_2 100
Vcode3_3 s_code3_3 0 dc {vdd*t_code3_3}
Rcode3_3 s_code3_3 code3_3 100
Vcode3_4 s_code3_4 0 dc {vdd*t_code3_4}
Rcode3_4 s_code3_4 code3_4 100
Vflip4 s_flip4 0 dc {vdd*t_flip4}
Rflip4 s_flip4 flip4 100
Vflipb4 s_flipb4 0 dc {vdd*(1-t_flip4)}
Rflipb4 s_flipb4 flip_b4 100
Vcode4_0 s_code4_0 0 dc {vdd*t_code4_0}
Rcode4_0 s_code4_0 code4_0 100
Vcode4_1 s_code4_1 0 dc {vdd*t_code4_1}
Rcode4_1 s_code4_1 code4_1 100
Vcode4_2 s_code4_2 0 dc {vdd*t_code4_2}
Rcode4_2 s_code4_2 code4_2 100
Vcode4_3 s_code4_3 0 dc {vdd*t_code4_3}
Rcode4_3 s_code4_3 code4_3 100
Vcode4_4 s_code4_4 0 dc {vdd*t_code4_4}
Rcode4_4 s_code4_4 code4_4 100

Xcore a1p a1n a2p a2n a3p a3n a4p a4n top A B C bottom
+ flip1 flip2 flip3 flip4 flip_b1 flip_b2 flip_b3 flip_b4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4
+ 0 shifter_array

.control
set num_threads=1
let worst_a = 0
let worst_b = 0
let worst_c = 0
let state = 0
while state < 8
  alterparam state = $&state
  reset
  ac lin 1 12g 12g
  let cap_a = -imag(va#branch)/(2*pi*12e9)*1e15
  let cap_b = -imag(vb#branch)/(2*pi*12e9)*1e15
  let cap_c = -imag(vc#branch)/(2*pi*12e9)*1e15
  echo NODES $&state $&cap_a $&cap_b $&cap_c
  if cap_a > worst_a
    let worst_a = cap_a
  end
  if cap_b > worst_b
    let worst_b = cap_b
  end
  if cap_c > worst_c
    let worst_c = cap_c
  end
  destroy all
  let state = state + 1
end
echo node_a_ff = $&worst_a
echo node_b_ff = $&worst_b
echo node_c_ff = $&worst_c
.endc
.end
