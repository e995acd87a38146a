* The top with its control lines driven from the beam table, each through 100 ohm into the top's buffers.
* Each line steps from its level in from_state to its level in to_state at t_change, with edge t_edge.
Vflip1 s_flip1 0 pwl(0 {vdd*level_flip1(from_state)} {t_change} {vdd*level_flip1(from_state)} {t_change+t_edge} {vdd*level_flip1(to_state)})
Rflip1 s_flip1 flip1 100
Vflip2 s_flip2 0 pwl(0 {vdd*level_flip2(from_state)} {t_change} {vdd*level_flip2(from_state)} {t_change+t_edge} {vdd*level_flip2(to_state)})
Rflip2 s_flip2 flip2 100
Vflip3 s_flip3 0 pwl(0 {vdd*level_flip3(from_state)} {t_change} {vdd*level_flip3(from_state)} {t_change+t_edge} {vdd*level_flip3(to_state)})
Rflip3 s_flip3 flip3 100
Vflip4 s_flip4 0 pwl(0 {vdd*level_flip4(from_state)} {t_change} {vdd*level_flip4(from_state)} {t_change+t_edge} {vdd*level_flip4(to_state)})
Rflip4 s_flip4 flip4 100
Vcode1_0 s_code1_0 0 pwl(0 {vdd*level_code1_0(from_state)} {t_change} {vdd*level_code1_0(from_state)} {t_change+t_edge} {vdd*level_code1_0(to_state)})
Rcode1_0 s_code1_0 code1_0 100
Vcode1_1 s_code1_1 0 pwl(0 {vdd*level_code1_1(from_state)} {t_change} {vdd*level_code1_1(from_state)} {t_change+t_edge} {vdd*level_code1_1(to_state)})
Rcode1_1 s_code1_1 code1_1 100
Vcode1_2 s_code1_2 0 pwl(0 {vdd*level_code1_2(from_state)} {t_change} {vdd*level_code1_2(from_state)} {t_change+t_edge} {vdd*level_code1_2(to_state)})
Rcode1_2 s_code1_2 code1_2 100
Vcode1_3 s_code1_3 0 pwl(0 {vdd*level_code1_3(from_state)} {t_change} {vdd*level_code1_3(from_state)} {t_change+t_edge} {vdd*level_code1_3(to_state)})
Rcode1_3 s_code1_3 code1_3 100
Vcode1_4 s_code1_4 0 pwl(0 {vdd*level_code1_4(from_state)} {t_change} {vdd*level_code1_4(from_state)} {t_change+t_edge} {vdd*level_code1_4(to_state)})
Rcode1_4 s_code1_4 code1_4 100
Vcode2_0 s_code2_0 0 pwl(0 {vdd*level_code2_0(from_state)} {t_change} {vdd*level_code2_0(from_state)} {t_change+t_edge} {vdd*level_code2_0(to_state)})
Rcode2_0 s_code2_0 code2_0 100
Vcode2_1 s_code2_1 0 pwl(0 {vdd*level_code2_1(from_state)} {t_change} {vdd*level_code2_1(from_state)} {t_change+t_edge} {vdd*level_code2_1(to_state)})
Rcode2_1 s_code2_1 code2_1 100
Vcode2_2 s_code2_2 0 pwl(0 {vdd*level_code2_2(from_state)} {t_change} {vdd*level_code2_2(from_state)} {t_change+t_edge} {vdd*level_code2_2(to_state)})
Rcode2_2 s_code2_2 code2_2 100
Vcode2_3 s_code2_3 0 pwl(0 {vdd*level_code2_3(from_state)} {t_change} {vdd*level_code2_3(from_state)} {t_change+t_edge} {vdd*level_code2_3(to_state)})
Rcode2_3 s_code2_3 code2_3 100
Vcode2_4 s_code2_4 0 pwl(0 {vdd*level_code2_4(from_state)} {t_change} {vdd*level_code2_4(from_state)} {t_change+t_edge} {vdd*level_code2_4(to_state)})
Rcode2_4 s_code2_4 code2_4 100
Vcode3_0 s_code3_0 0 pwl(0 {vdd*level_code3_0(from_state)} {t_change} {vdd*level_code3_0(from_state)} {t_change+t_edge} {vdd*level_code3_0(to_state)})
Rcode3_0 s_code3_0 code3_0 100
Vcode3_1 s_code3_1 0 pwl(0 {vdd*level_code3_1(from_state)} {t_change} {vdd*level_code3_1(from_state)} {t_change+t_edge} {vdd*level_code3_1(to_state)})
Rcode3_1 s_code3_1 code3_1 100
Vcode3_2 s_code3_2 0 pwl(0 {vdd*level_code3_2(from_state)} {t_change} {vdd*level_code3_2(from_state)} {t_change+t_edge} {vdd*level_code3_2(to_state)})
Rcode3_2 s_code3_2 code3_2 100
Vcode3_3 s_code3_3 0 pwl(0 {vdd*level_code3_3(from_state)} {t_change} {vdd*level_code3_3(from_state)} {t_change+t_edge} {vdd*level_code3_3(to_state)})
Rcode3_3 s_code3_3 code3_3 100
Vcode3_4 s_code3_4 0 pwl(0 {vdd*level_code3_4(from_state)} {t_change} {vdd*level_code3_4(from_state)} {t_change+t_edge} {vdd*level_code3_4(to_state)})
Rcode3_4 s_code3_4 code3_4 100
Vcode4_0 s_code4_0 0 pwl(0 {vdd*level_code4_0(from_state)} {t_change} {vdd*level_code4_0(from_state)} {t_change+t_edge} {vdd*level_code4_0(to_state)})
Rcode4_0 s_code4_0 code4_0 100
Vcode4_1 s_code4_1 0 pwl(0 {vdd*level_code4_1(from_state)} {t_change} {vdd*level_code4_1(from_state)} {t_change+t_edge} {vdd*level_code4_1(to_state)})
Rcode4_1 s_code4_1 code4_1 100
Vcode4_2 s_code4_2 0 pwl(0 {vdd*level_code4_2(from_state)} {t_change} {vdd*level_code4_2(from_state)} {t_change+t_edge} {vdd*level_code4_2(to_state)})
Rcode4_2 s_code4_2 code4_2 100
Vcode4_3 s_code4_3 0 pwl(0 {vdd*level_code4_3(from_state)} {t_change} {vdd*level_code4_3(from_state)} {t_change+t_edge} {vdd*level_code4_3(to_state)})
Rcode4_3 s_code4_3 code4_3 100
Vcode4_4 s_code4_4 0 pwl(0 {vdd*level_code4_4(from_state)} {t_change} {vdd*level_code4_4(from_state)} {t_change+t_edge} {vdd*level_code4_4(to_state)})
Rcode4_4 s_code4_4 code4_4 100

Xtop a1p a1n a2p a2n a3p a3n a4p a4n rfout flip1 flip2 flip3 flip4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4
+ lna_en vdd vcc 0 pewsteer
