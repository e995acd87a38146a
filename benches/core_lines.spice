* Control lines of the core, each from a 1.2 V level through 100 ohm of source resistance
* The levels follow the beam table's state, or with uniform=1 put common_flip and common_code on every slice.
.param uniform=0 common_flip=0 common_code=16
.func pick(table, common) {vdd*((1-uniform)*table + uniform*common)}
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}

* SLICE 1
Vflip1 s_flip1 0 dc {pick(t_flip1, common_flip)}
Rflip1 s_flip1 flip1 100
Vflipb1 s_flipb1 0 dc {pick(1 - t_flip1, 1 - common_flip)}
Rflipb1 s_flipb1 flip_b1 100
Vcode1_0 s_code1_0 0 dc {pick(t_code1_0, bit(common_code, 0))}
Rcode1_0 s_code1_0 code1_0 100
Vcode1_1 s_code1_1 0 dc {pick(t_code1_1, bit(common_code, 1))}
Rcode1_1 s_code1_1 code1_1 100
Vcode1_2 s_code1_2 0 dc {pick(t_code1_2, bit(common_code, 2))}
Rcode1_2 s_code1_2 code1_2 100
Vcode1_3 s_code1_3 0 dc {pick(t_code1_3, bit(common_code, 3))}
Rcode1_3 s_code1_3 code1_3 100
Vcode1_4 s_code1_4 0 dc {pick(t_code1_4, bit(common_code, 4))}
Rcode1_4 s_code1_4 code1_4 100

* SLICE 2
Vflip2 s_flip2 0 dc {pick(t_flip2, common_flip)}
Rflip2 s_flip2 flip2 100
Vflipb2 s_flipb2 0 dc {pick(1 - t_flip2, 1 - common_flip)}
Rflipb2 s_flipb2 flip_b2 100
Vcode2_0 s_code2_0 0 dc {pick(t_code2_0, bit(common_code, 0))}
Rcode2_0 s_code2_0 code2_0 100
Vcode2_1 s_code2_1 0 dc {pick(t_code2_1, bit(common_code, 1))}
Rcode2_1 s_code2_1 code2_1 100
Vcode2_2 s_code2_2 0 dc {pick(t_code2_2, bit(common_code, 2))}
Rcode2_2 s_code2_2 code2_2 100
Vcode2_3 s_code2_3 0 dc {pick(t_code2_3, bit(common_code, 3))}
Rcode2_3 s_code2_3 code2_3 100
Vcode2_4 s_code2_4 0 dc {pick(t_code2_4, bit(common_code, 4))}
Rcode2_4 s_code2_4 code2_4 100

* SLICE 3
Vflip3 s_flip3 0 dc {pick(t_flip3, common_flip)}
Rflip3 s_flip3 flip3 100
Vflipb3 s_flipb3 0 dc {pick(1 - t_flip3, 1 - common_flip)}
Rflipb3 s_flipb3 flip_b3 100
Vcode3_0 s_code3_0 0 dc {pick(t_code3_0, bit(common_code, 0))}
Rcode3_0 s_code3_0 code3_0 100
Vcode3_1 s_code3_1 0 dc {pick(t_code3_1, bit(common_code, 1))}
Rcode3_1 s_code3_1 code3_1 100
Vcode3_2 s_code3_2 0 dc {pick(t_code3_2, bit(common_code, 2))}
Rcode3_2 s_code3_2 code3_2 100
Vcode3_3 s_code3_3 0 dc {pick(t_code3_3, bit(common_code, 3))}
Rcode3_3 s_code3_3 code3_3 100
Vcode3_4 s_code3_4 0 dc {pick(t_code3_4, bit(common_code, 4))}
Rcode3_4 s_code3_4 code3_4 100

* SLICE 4
Vflip4 s_flip4 0 dc {pick(t_flip4, common_flip)}
Rflip4 s_flip4 flip4 100
Vflipb4 s_flipb4 0 dc {pick(1 - t_flip4, 1 - common_flip)}
Rflipb4 s_flipb4 flip_b4 100
Vcode4_0 s_code4_0 0 dc {pick(t_code4_0, bit(common_code, 0))}
Rcode4_0 s_code4_0 code4_0 100
Vcode4_1 s_code4_1 0 dc {pick(t_code4_1, bit(common_code, 1))}
Rcode4_1 s_code4_1 code4_1 100
Vcode4_2 s_code4_2 0 dc {pick(t_code4_2, bit(common_code, 2))}
Rcode4_2 s_code4_2 code4_2 100
Vcode4_3 s_code4_3 0 dc {pick(t_code4_3, bit(common_code, 3))}
Rcode4_3 s_code4_3 code4_3 100
Vcode4_4 s_code4_4 0 dc {pick(t_code4_4, bit(common_code, 4))}
Rcode4_4 s_code4_4 code4_4 100
