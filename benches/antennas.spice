* Four antennas as floating 50 ohm differential sources behind the board feed lines
.include ../spice/feed_line.spice

* Element k (0 to 3) receives the wave with phase -k*psi, psi = pi*sin(theta).
* drive1 to drive4 switch single elements on and off. ac_amp and tran_amp are open-circuit volts, so
* each source offers amp^2/400 W and the four together amp^2/100 W.
.param theta_deg=0 drive1=1 drive2=1 drive3=1 drive4=1 ac_amp=1 tran_amp=0 f_rf=12g
.param psi_deg={180*sin(theta_deg*3.14159265/180)}

Vant1 src1p src1m dc 0 ac {drive1*ac_amp} 0 sin(0 {drive1*tran_amp} {f_rf} 0 0 0)
Vant2 src2p src2m dc 0 ac {drive2*ac_amp} {-psi_deg} sin(0 {drive2*tran_amp} {f_rf} 0 0 {-psi_deg})
Vant3 src3p src3m dc 0 ac {drive3*ac_amp} {-2*psi_deg} sin(0 {drive3*tran_amp} {f_rf} 0 0 {-2*psi_deg})
Vant4 src4p src4m dc 0 ac {drive4*ac_amp} {-3*psi_deg} sin(0 {drive4*tran_amp} {f_rf} 0 0 {-3*psi_deg})
Rant1 src1m ant1n 50
Rant2 src2m ant2n 50
Rant3 src3m ant3n 50
Rant4 src4m ant4n 50
Xfeed1 src1p ant1n a1p a1n 0 feed_line
Xfeed2 src2p ant2n a2p a2n 0 feed_line
Xfeed3 src3p ant3n a3p a3n 0 feed_line
Xfeed4 src4p ant4n a4p a4n 0 feed_line
