* The top on its board: four antennas behind their feed lines, 50 ohm on rfout, logic-driven control lines
.include ../spice/feed_line.spice

* Element k (1 to 4) receives the wave with phase -(k-1)*psi, psi = 180*sin(theta) degrees. drive1 to
* drive4 switch single antennas on; tran_amp and ac_amp are open-circuit volts of each antenna.
.subckt receiver rfout lna_en_a flip1_a flip2_a flip3_a flip4_a
+ code1_0_a code1_1_a code1_2_a code1_3_a code1_4_a code2_0_a code2_1_a code2_2_a code2_3_a code2_4_a
+ code3_0_a code3_1_a code3_2_a code3_3_a code3_4_a code4_0_a code4_1_a code4_2_a code4_3_a code4_4_a vdd vcc
+ theta_deg=0 drive1=1 drive2=1 drive3=1 drive4=1 tran_amp=10m ac_amp=1 f_rf=12g

* ANTENNAS
Vant1 src1p src1m dc 0 ac {drive1*ac_amp} 0 sin(0 {drive1*tran_amp} {f_rf} 0 0 0)
Vant2 src2p src2m dc 0 ac {drive2*ac_amp} {-180*sin(theta_deg*3.14159265/180)}
+ sin(0 {drive2*tran_amp} {f_rf} 0 0 {-180*sin(theta_deg*3.14159265/180)})
Vant3 src3p src3m dc 0 ac {drive3*ac_amp} {-360*sin(theta_deg*3.14159265/180)}
+ sin(0 {drive3*tran_amp} {f_rf} 0 0 {-360*sin(theta_deg*3.14159265/180)})
Vant4 src4p src4m dc 0 ac {drive4*ac_amp} {-540*sin(theta_deg*3.14159265/180)}
+ sin(0 {drive4*tran_amp} {f_rf} 0 0 {-540*sin(theta_deg*3.14159265/180)})
Rant1 src1m ant1n 50
Rant2 src2m ant2n 50
Rant3 src3m ant3n 50
Rant4 src4m ant4n 50
Xfeed1 src1p ant1n a1p a1n 0 feed_line
Xfeed2 src2p ant2n a2p a2n 0 feed_line
Xfeed3 src3p ant3n a3p a3n 0 feed_line
Xfeed4 src4p ant4n a4p a4n 0 feed_line

* TOP AND LOAD
Xtop a1p a1n a2p a2n a3p a3n a4p a4n rfout flip1 flip2 flip3 flip4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4
+ lna_en vdd vcc 0 pewsteer
Rload rfout 0 50

* The logic drives the top's buffers through an output resistance like a small kit cell's.
Rlna_en lna_en_a lna_en 1k
Rflip1 flip1_a flip1 1k
Rflip2 flip2_a flip2 1k
Rflip3 flip3_a flip3 1k
Rflip4 flip4_a flip4 1k
Rcode1_0 code1_0_a code1_0 1k
Rcode1_1 code1_1_a code1_1 1k
Rcode1_2 code1_2_a code1_2 1k
Rcode1_3 code1_3_a code1_3 1k
Rcode1_4 code1_4_a code1_4 1k
Rcode2_0 code2_0_a code2_0 1k
Rcode2_1 code2_1_a code2_1 1k
Rcode2_2 code2_2_a code2_2 1k
Rcode2_3 code2_3_a code2_3 1k
Rcode2_4 code2_4_a code2_4 1k
Rcode3_0 code3_0_a code3_0 1k
Rcode3_1 code3_1_a code3_1 1k
Rcode3_2 code3_2_a code3_2 1k
Rcode3_3 code3_3_a code3_3 1k
Rcode3_4 code3_4_a code3_4 1k
Rcode4_0 code4_0_a code4_0 1k
Rcode4_1 code4_1_a code4_1 1k
Rcode4_2 code4_2_a code4_2 1k
Rcode4_3 code4_3_a code4_3 1k
Rcode4_4 code4_4_a code4_4 1k
.ends receiver
