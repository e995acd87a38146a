* Pewsteer top: core, shunt inductors, balun, LNA, bias and control buffers
.include balun.spice
.include shifter_array.spice
.include summing_network.spice

.subckt pewsteer a1p a1n a2p a2n a3p a3n a4p a4n rfout flip1 flip2 flip3 flip4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4
+ lna_en vdd vcc vss

* CONTROL BUFFERS
Xbuf_flip1 flip1_d flip1 vdd vss sg13g2_buf_4
Xinv_flip1 flip_b1_d flip1_d vdd vss sg13g2_inv_4
Xbuf_flip2 flip2_d flip2 vdd vss sg13g2_buf_4
Xinv_flip2 flip_b2_d flip2_d vdd vss sg13g2_inv_4
Xbuf_flip3 flip3_d flip3 vdd vss sg13g2_buf_4
Xinv_flip3 flip_b3_d flip3_d vdd vss sg13g2_inv_4
Xbuf_flip4 flip4_d flip4 vdd vss sg13g2_buf_4
Xinv_flip4 flip_b4_d flip4_d vdd vss sg13g2_inv_4
Xbuf_code1_0 code1_0_d code1_0 vdd vss sg13g2_buf_4
Xbuf_code1_1 code1_1_d code1_1 vdd vss sg13g2_buf_4
Xbuf_code1_2 code1_2_d code1_2 vdd vss sg13g2_buf_4
Xbuf_code1_3 code1_3_d code1_3 vdd vss sg13g2_buf_4
Xbuf_code1_4 code1_4_d code1_4 vdd vss sg13g2_buf_4
Xbuf_code2_0 code2_0_d code2_0 vdd vss sg13g2_buf_4
Xbuf_code2_1 code2_1_d code2_1 vdd vss sg13g2_buf_4
Xbuf_code2_2 code2_2_d code2_2 vdd vss sg13g2_buf_4
Xbuf_code2_3 code2_3_d code2_3 vdd vss sg13g2_buf_4
Xbuf_code2_4 code2_4_d code2_4 vdd vss sg13g2_buf_4
Xbuf_code3_0 code3_0_d code3_0 vdd vss sg13g2_buf_4
Xbuf_code3_1 code3_1_d code3_1 vdd vss sg13g2_buf_4
Xbuf_code3_2 code3_2_d code3_2 vdd vss sg13g2_buf_4
Xbuf_code3_3 code3_3_d code3_3 vdd vss sg13g2_buf_4
Xbuf_code3_4 code3_4_d code3_4 vdd vss sg13g2_buf_4
Xbuf_code4_0 code4_0_d code4_0 vdd vss sg13g2_buf_4
Xbuf_code4_1 code4_1_d code4_1 vdd vss sg13g2_buf_4
Xbuf_code4_2 code4_2_d code4_2 vdd vss sg13g2_buf_4
Xbuf_code4_3 code4_3_d code4_3 vdd vss sg13g2_buf_4
Xbuf_code4_4 code4_4_d code4_4 vdd vss sg13g2_buf_4
Xbuf_lna_en lna_en_d lna_en vdd vss sg13g2_buf_4

* CORE
Xcore a1p a1n a2p a2n a3p a3n a4p a4n top A B C bottom
+ flip1_d flip2_d flip3_d flip4_d flip_b1_d flip_b2_d flip_b3_d flip_b4_d
+ code1_0_d code1_1_d code1_2_d code1_3_d code1_4_d code2_0_d code2_1_d code2_2_d code2_3_d code2_4_d
+ code3_0_d code3_1_d code3_2_d code3_3_d code3_4_d code4_0_d code4_1_d code4_2_d code4_3_d code4_4_d
+ vdd vss shifter_array

* SUMMING WIRES AND SHUNT INDUCTORS
Xsum top A B C bottom pin_top pin_bottom summing_network

* BALUN AND LNA
Xbalun pin_top pin_bottom lna_in vss balun
Xlna lna_in rfout vcc vss bias cascode lna
Xbias lna_en_d vcc vss bias cascode lna_bias

* SUPPLY DECOUPLING
Xdecap_vcc vcc vss cap_cmim w=36u l=36u
Xdecap_vdd vdd vss cap_cmim w=36u l=36u
.ends pewsteer
