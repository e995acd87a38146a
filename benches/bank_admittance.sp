Capacitor bank admittance at 12 GHz over all 32 codes
.include ../build/netlist/capacitor_bank.spice

.param vdd=1.2
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

Vvdd vdd 0 {vdd}

* CODE LINES
* Each instance has its own 200 ohm per line, about the output resistance of a kit buffer.
Vcode0 line0 0 {vdd*bit0}
Vcode1 line1 0 {vdd*bit1}
Vcode2 line2 0 {vdd*bit2}
Vcode3 line3 0 {vdd*bit3}
Vcode4 line4 0 {vdd*bit4}
Rf0 line0 code0_f 200
Rf1 line1 code1_f 200
Rf2 line2 code2_f 200
Rf3 line3 code3_f 200
Rf4 line4 code4_f 200
Rp0 line0 code0_p 200
Rp1 line1 code1_p 200
Rp2 line2 code2_p 200
Rp3 line3 code3_p 200
Rp4 line4 code4_p 200
Rn0 line0 code0_n 200
Rn1 line1 code1_n 200
Rn2 line2 code2_n 200
Rn3 line3 code3_n 200
Rn4 line4 code4_n 200

* FLOATING DIFFERENTIAL DRIVE
* The source floats between p and n. A 1 uH choke holds both at 0 V DC, as the
* shunt inductor and the balun do in the array, and is 75 k at 12 GHz.
Vsf src_f n_f dc 0 ac 1
Rsf src_f p_f 50
Ldc n_f 0 1u
Xf p_f n_f code0_f code1_f code2_f code3_f code4_f vdd 0 capacitor_bank

* P DRIVEN, N HELD
Vsp src_p 0 dc 0 ac 1
Rsp src_p p_p 50
Vnp n_p 0 0
Xp p_p n_p code0_p code1_p code2_p code3_p code4_p vdd 0 capacitor_bank

* N DRIVEN, P HELD
Vsn src_n 0 dc 0 ac 1
Rsn src_n n_n 50
Vpn p_n 0 0
Xn p_n n_n code0_n code1_n code2_n code3_n code4_n vdd 0 capacitor_bank

.control
set num_threads=1

* wrdata appends to the table, so one left from an earlier run goes first
shell rm -f bank_admittance.txt
set wr_singlescale
set wr_vecnames
set appendwrite

foreach b4 0 1
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
alterparam bit0=$b0
alterparam bit1=$b1
alterparam bit2=$b2
alterparam bit3=$b3
alterparam bit4=$b4
reset
ac lin 1 12e9 12e9

* Y is the current into a port over the voltage that drives it.
let code = 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
let yfloat = (v(src_f) - v(p_f)) / 50 / (v(p_f) - v(n_f))
let ypp = (v(src_p) - v(p_p)) / 50 / v(p_p)
let ynp = -i(vnp) / v(p_p)
let ynn = (v(src_n) - v(n_n)) / 50 / v(n_n)
let ypn = -i(vpn) / v(n_n)
wrdata bank_admittance.txt code yfloat ypp ynp ynn ypn

let c = imag(yfloat) / (2 * pi * 12e9) * 1e15
let q = imag(yfloat) / real(yfloat)
echo "c_ff_$&code = $&c"
echo "q_$&code = $&q"
end
end
end
end
end
.endc

.end
