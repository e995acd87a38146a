Pewsteer core: capacitance of the stack nodes to ground at 12 GHz, every beam state
.include ../spice/beam_table.spice
.include core_lines.spice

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

Xcore a1p a1n a2p a2n a3p a3n a4p a4n top A B C bottom
+ flip1 flip2 flip3 flip4 flip_b1 flip_b2 flip_b3 flip_b4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4
+ vdd 0 shifter_array

.control
set num_threads=1
let worst_a = 0
let worst_b = 0
let worst_c = 0
let worst_balance = 0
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

  * ANTENNA PORTS
  let c1p = -imag(va1p#branch)/(2*pi*12e9)*1e15
  let c1n = -imag(va1n#branch)/(2*pi*12e9)*1e15
  let c2p = -imag(va2p#branch)/(2*pi*12e9)*1e15
  let c2n = -imag(va2n#branch)/(2*pi*12e9)*1e15
  let c3p = -imag(va3p#branch)/(2*pi*12e9)*1e15
  let c3n = -imag(va3n#branch)/(2*pi*12e9)*1e15
  let c4p = -imag(va4p#branch)/(2*pi*12e9)*1e15
  let c4n = -imag(va4n#branch)/(2*pi*12e9)*1e15
  echo ANTENNAS $&state $&c1p $&c1n $&c2p $&c2n $&c3p $&c3n $&c4p $&c4n
  let balance = 100*abs(c1p - c1n)/((c1p + c1n)/2)
  if balance > worst_balance
    let worst_balance = balance
  end
  let balance = 100*abs(c2p - c2n)/((c2p + c2n)/2)
  if balance > worst_balance
    let worst_balance = balance
  end
  let balance = 100*abs(c3p - c3n)/((c3p + c3n)/2)
  if balance > worst_balance
    let worst_balance = balance
  end
  let balance = 100*abs(c4p - c4n)/((c4p + c4n)/2)
  if balance > worst_balance
    let worst_balance = balance
  end
  destroy all
  let state = state + 1
end
echo node_a_ff = $&worst_a
echo node_b_ff = $&worst_b
echo node_c_ff = $&worst_c
echo antenna_balance_pct = $&worst_balance
.endc
.end
