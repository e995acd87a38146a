LNA two-port stability factor from 0.1 to 200 GHz with the on-state bias

Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}
Ven en_src 0 dc {vdd}
Ren en_src en_in 100
Xbuf en en_in vdd 0 sg13g2_buf_1
Xbias en vcc 0 bias cascode lna_bias
Xlna in out vcc 0 bias cascode lna

* 50 ohm ports, DC blocked inside the LNA
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
sp lin 2000 100meg 200g

* Edwards-Sinsky mu, taken at every point of the sweep
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - s11_conj*delta) + mag(S_1_2*S_2_1))
let mu_min = vecmin(mu)
meas sp s21_12g find vdb(S_2_1) at=12g
meas sp s11_12g find vdb(S_1_1) at=12g
meas sp s22_12g find vdb(S_2_2) at=12g
echo mu_min = $&mu_min
.endc
.end
