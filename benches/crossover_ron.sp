Crossover switch on-resistance and off-pair capacitance
.include ../build/netlist/crossover_switch.spice

.param vdd=1.2

* SUPPLY AND CONTROL LINES
* Each control input sees 200 ohm, about the output resistance of a kit buffer.
Vhigh high 0 {vdd}
Rr0f flip_r0 0 200
Rr0b flipb_r0 high 200
Rr1f flip_r1 high 200
Rr1b flipb_r1 0 200
Rc0f flip_c0 0 200
Rc0b flipb_c0 high 200
Rc1f flip_c1 high 200
Rc1b flipb_c1 0 200
Rg0f flip_g0 0 200
Rg0b flipb_g0 high 200
Rg1f flip_g1 high 200
Rg1b flipb_g1 0 200

* ON-RESISTANCE AT DC
* 1 mA flows in at inp and out at inn, with both stack-side ports at vss.
Ir0 inn_r0 inp_r0 dc 1m
Xr0 inp_r0 inn_r0 0 0 flip_r0 flipb_r0 high 0 crossover_switch
Ir1 inn_r1 inp_r1 dc 1m
Xr1 inp_r1 inn_r1 0 0 flip_r1 flipb_r1 high 0 crossover_switch

* OFF PAIR AT 12 GHZ
* inp is driven and the other ports are held at ground by ammeters.
* The off device from inp goes to outn with flip low and to outp with flip high.
Vsc0 src_c0 0 dc 0 ac 1
Rsc0 src_c0 inp_c0 50
Vnc0 inn_c0 0 0
Vpc0 outp_c0 0 0
Voc0 outn_c0 0 0
Xc0 inp_c0 inn_c0 outp_c0 outn_c0 flip_c0 flipb_c0 high 0 crossover_switch
Vsc1 src_c1 0 dc 0 ac 1
Rsc1 src_c1 inp_c1 50
Vnc1 inn_c1 0 0
Vpc1 outp_c1 0 0
Voc1 outn_c1 0 0
Xc1 inp_c1 inn_c1 outp_c1 outn_c1 flip_c1 flipb_c1 high 0 crossover_switch

* CAPACITANCE TO GROUND AT 12 GHZ
* All four ports move together, and each port's ammeter gives its own share.
Vsg0 src_g0 0 dc 0 ac 1
Rsg0 src_g0 com_g0 50
Va0 com_g0 inp_g0 0
Vb0 com_g0 inn_g0 0
Vc0 com_g0 outp_g0 0
Vd0 com_g0 outn_g0 0
Xg0 inp_g0 inn_g0 outp_g0 outn_g0 flip_g0 flipb_g0 high 0 crossover_switch
Vsg1 src_g1 0 dc 0 ac 1
Rsg1 src_g1 com_g1 50
Va1 com_g1 inp_g1 0
Vb1 com_g1 inn_g1 0
Vc1 com_g1 outp_g1 0
Vd1 com_g1 outn_g1 0
Xg1 inp_g1 inn_g1 outp_g1 outn_g1 flip_g1 flipb_g1 high 0 crossover_switch

.control
set num_threads=1
define larger(first, second) (first) * ((first) >= (second)) + (second) * ((second) > (first))

op
let ron_flip0_ohm = (v(inp_r0) - v(inn_r0)) / 1m
let ron_flip1_ohm = (v(inp_r1) - v(inn_r1)) / 1m
let ron_diff_ohm = larger(ron_flip0_ohm, ron_flip1_ohm)
print ron_flip0_ohm ron_flip1_ohm ron_diff_ohm

ac lin 1 12e9 12e9
let scale = 1e15 / (2 * pi * 12e9)
let coff0 = imag(i(voc0) / v(inp_c0)) * scale
let coff1 = imag(i(vpc1) / v(inp_c1)) * scale
let coff_ff = real(larger(coff0, coff1))
print coff_ff

* PER PORT, WORST OF THE TWO STATES
let inp0 = imag(i(va0) / v(com_g0)) * scale
let inn0 = imag(i(vb0) / v(com_g0)) * scale
let inp1 = imag(i(va1) / v(com_g1)) * scale
let inn1 = imag(i(vb1) / v(com_g1)) * scale
let outp0 = imag(i(vc0) / v(com_g0)) * scale
let outn0 = imag(i(vd0) / v(com_g0)) * scale
let outp1 = imag(i(vc1) / v(com_g1)) * scale
let outn1 = imag(i(vd1) / v(com_g1)) * scale
let in0 = larger(inp0, inn0)
let in1 = larger(inp1, inn1)
let out0 = larger(outp0, outn0)
let out1 = larger(outp1, outn1)
let cgnd_in_ff = real(larger(in0, in1))
let cgnd_out_ff = real(larger(out0, out1))
let goutp0 = real(i(vc0) / v(com_g0)) * 1e6
let goutn0 = real(i(vd0) / v(com_g0)) * 1e6
let goutp1 = real(i(vc1) / v(com_g1)) * 1e6
let goutn1 = real(i(vd1) / v(com_g1)) * 1e6
let gout0 = larger(goutp0, goutn0)
let gout1 = larger(goutp1, goutn1)
let ggnd_out_us = larger(gout0, gout1)
print cgnd_in_ff cgnd_out_ff ggnd_out_us
.endc

.end
