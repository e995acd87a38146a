Pewsteer LNA and bias, largest HBT collector-emitter voltage at the operating point
.include ../spice/balun.spice

Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}

* ENABLE THROUGH THE TOP'S BUFFER
Vlna_en lna_en_src 0 dc {vdd}
Rlna_en lna_en_src lna_en 100
Xbuf lna_en_d lna_en vdd 0 sg13g2_buf_4

* LNA AS IN THE CHAIN
* The balun's secondary holds the LNA input at 0 V, and its primary returns to vss through the centre tap.
Xbalun top bottom lna_in 0 balun
Xbias lna_en_d vcc 0 bias cascode lna_bias
Xlna lna_in rfout vcc 0 bias cascode lna
Rload rfout 0 50

.control
set num_threads=1
op

* GAIN STAGE, CASCODE AND REFERENCE
let vce_gain = v(xlna.x1) - v(xlna.emit)
let vce_cascode = v(xlna.coll) - v(xlna.x1)
let vce_reference = v(bias)
echo HBT gain $&vce_gain cascode $&vce_cascode reference $&vce_reference

let worst = vce_gain
if vce_cascode > worst
  let worst = vce_cascode
end
if vce_reference > worst
  let worst = vce_reference
end
let collector_ma = -1000*i(vvcc)
echo vcc_current_ma = $&collector_ma
echo vce_max_v = $&worst
.endc
.end
