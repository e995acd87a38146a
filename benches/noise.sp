Pewsteer cascade noise figure at 12 GHz, sources at 290 K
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

* The antenna resistors are the noise reference, so they sit at 290 K whatever the corner. A resistor's
* own temp parameter counts from TNOM in this ngspice, so dtemp is set from the circuit temperature instead,
* which an instance reports only after an analysis.
.control
set num_threads=1
let worst = -1e9
let state = 0
while state < 8
  alterparam state = $&state
  reset
  op
  let circuit_temp = @rant1[temp]
  alter rant1 dtemp = 16.85 - circuit_temp
  alter rant2 dtemp = 16.85 - circuit_temp
  alter rant3 dtemp = 16.85 - circuit_temp
  alter rant4 dtemp = 16.85 - circuit_temp
  noise v(rfout) vant1 lin 1 12g 12g 1
  setplot noise1
  let source = onoise_rant1^2 + onoise_rant2^2 + onoise_rant3^2 + onoise_rant4^2
  let own = onoise_spectrum^2 - onoise_rload^2
  let nf = 10*log10(own/source)
  echo NOISE $&state $&nf
  if nf > worst
    let worst = nf
  end
  destroy all
  let state = state + 1
end
echo nf_db = $&worst
.endc
.end
