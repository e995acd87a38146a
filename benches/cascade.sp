Pewsteer cascade gain at 12 GHz over the eight beam states
.include ../spice/pewsteer.spice
.include ../spice/beam_table.spice
.include antennas.spice
.include table_top.spice

.param state=0 from_state={state} to_state={state} t_change=1n t_edge=100p
.param drive1=1 drive2=1 drive3=1 drive4=1 ac_amp=1 tran_amp=0
.param theta_deg={asin((2*state-7)/7*sin(3.14159265/4))*180/3.14159265}

Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}
Vlna_en lna_en_src 0 dc {vdd}
Rlna_en lna_en_src lna_en 100
Rload rfout 0 50

.control
set num_threads=1
* four sources of 1 V open circuit offer 10 mW together
let worst = 1e9
let state = 0
while state < 8
  alterparam state = $&state
  reset
  ac lin 1 12g 12g
  let gain = 10*log10(0.5*mag(v(rfout))^2/50/0.01)
  let gain_value = real(gain)
  echo CASCADE $&state $&gain_value
  if gain_value < worst
    let worst = gain_value
  end
  destroy all
  let state = state + 1
end
echo gain_db = $&worst
.endc
.end
