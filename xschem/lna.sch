v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 700 -200 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -900 -600 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -900 400 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -900 -400 0 0 {name=p5 lab=bias}
C {devices/ipin.sym} -900 -500 0 0 {name=p6 lab=cascode}
C {sg13g2_pr/cap_cmim.sym} -700 -200 0 0 {name=Cin model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
N -700 -230 -700 -250 {lab=in}
C {devices/lab_pin.sym} -700 -250 1 0 {name=l8 sig_type=std_logic lab=in}
N -700 -170 -700 -150 {lab=nin}
C {devices/lab_pin.sym} -700 -150 3 0 {name=l10 sig_type=std_logic lab=nin}
T {0.6 pF DC block, kept small so the base bias settles in 2 ns} -660 -220 0 0 0.25 0.25 {}
C {devices/ind.sym} -700 0 0 0 {name=Lb value=0.77n m=1}
N -700 -30 -700 -50 {lab=nin}
C {devices/lab_pin.sym} -700 -50 1 0 {name=l14 sig_type=std_logic lab=nin}
N -700 30 -700 50 {lab=lb_loss}
C {devices/lab_pin.sym} -700 50 3 0 {name=l16 sig_type=std_logic lab=lb_loss}
T {0.77 nH tunes the input to 12 GHz} -660 -20 0 0 0.25 0.25 {}
C {devices/res.sym} -700 120 0 0 {name=Rlb value=3.87 m=1}
N -700 90 -700 70 {lab=lb_loss}
C {devices/lab_pin.sym} -700 70 1 0 {name=l20 sig_type=std_logic lab=lb_loss}
N -700 150 -700 170 {lab=base}
C {devices/lab_pin.sym} -700 170 3 0 {name=l22 sig_type=std_logic lab=base}
T {3.87 ohm, Q 15 at 12 GHz} -660 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -500 -400 0 0 {name=Rfeed w=1e-06 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -500 -430 -500 -450 {lab=bias}
C {devices/lab_pin.sym} -500 -450 1 0 {name=l26 sig_type=std_logic lab=bias}
N -500 -370 -500 -350 {lab=base}
C {devices/lab_pin.sym} -500 -350 3 0 {name=l28 sig_type=std_logic lab=base}
T {2 kohm feed, 1/20 of the matching resistor in lna_bias} -460 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=Cex model=cap_cmim w=7.26e-6 l=7.26e-6 m=1 spiceprefix=X}
N -400 70 -400 50 {lab=base}
C {devices/lab_pin.sym} -400 50 1 0 {name=l32 sig_type=std_logic lab=base}
N -400 130 -400 150 {lab=emit}
C {devices/lab_pin.sym} -400 150 3 0 {name=l34 sig_type=std_logic lab=emit}
T {79 fF lowers the effective fT, so Le grows and Gm falls for linearity} -360 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10 m=2
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N -180 -30 -180 -50 {lab=x1}
C {devices/lab_pin.sym} -180 -50 1 0 {name=l38 sig_type=std_logic lab=x1}
N -220 0 -240 0 {lab=base}
C {devices/lab_pin.sym} -240 0 0 0 {name=l40 sig_type=std_logic lab=base}
N -180 30 -180 50 {lab=emit}
C {devices/lab_pin.sym} -180 50 3 0 {name=l42 sig_type=std_logic lab=emit}
N -180 0 -160 0 {lab=vss}
C {devices/lab_pin.sym} -160 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {2 x Nx=10 at 2.5 mA each, fT near 190 GHz and low rb for noise} -160 -20 0 0 0.25 0.25 {}
C {devices/ind.sym} -180 200 0 0 {name=Le value=0.097n m=1}
N -180 170 -180 150 {lab=emit}
C {devices/lab_pin.sym} -180 150 1 0 {name=l48 sig_type=std_logic lab=emit}
N -180 230 -180 250 {lab=le_loss}
C {devices/lab_pin.sym} -180 250 3 0 {name=l50 sig_type=std_logic lab=le_loss}
T {97 pH sets the real part of the input at 50 ohm} -140 180 0 0 0.25 0.25 {}
C {devices/res.sym} -180 320 0 0 {name=Rle value=0.4876 m=1}
N -180 290 -180 270 {lab=le_loss}
C {devices/lab_pin.sym} -180 270 1 0 {name=l54 sig_type=std_logic lab=le_loss}
N -180 350 -180 370 {lab=vss}
C {devices/lab_pin.sym} -180 370 3 0 {name=l56 sig_type=std_logic lab=vss}
T {0.488 ohm, Q 15 at 12 GHz} -140 300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -200 -300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10 m=1
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N -180 -330 -180 -350 {lab=coll}
C {devices/lab_pin.sym} -180 -350 1 0 {name=l60 sig_type=std_logic lab=coll}
N -220 -300 -240 -300 {lab=cbase}
C {devices/lab_pin.sym} -240 -300 0 0 {name=l62 sig_type=std_logic lab=cbase}
N -180 -270 -180 -250 {lab=x1}
C {devices/lab_pin.sym} -180 -250 3 0 {name=l64 sig_type=std_logic lab=x1}
N -180 -300 -160 -300 {lab=vss}
C {devices/lab_pin.sym} -160 -300 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Nx=10 cascode} -160 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} -400 -500 0 0 {name=Rcb w=2e-06 l=4.45e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -400 -530 -400 -550 {lab=cascode}
C {devices/lab_pin.sym} -400 -550 1 0 {name=l70 sig_type=std_logic lab=cascode}
N -400 -470 -400 -450 {lab=cbase}
C {devices/lab_pin.sym} -400 -450 3 0 {name=l72 sig_type=std_logic lab=cbase}
T {20 ohm damps the cascode base} -360 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -250 0 0 {name=Ccb model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
N -400 -280 -400 -300 {lab=cbase}
C {devices/lab_pin.sym} -400 -300 1 0 {name=l76 sig_type=std_logic lab=cbase}
N -400 -220 -400 -200 {lab=vss}
C {devices/lab_pin.sym} -400 -200 3 0 {name=l78 sig_type=std_logic lab=vss}
T {1 pF local ground of the cascode base} -360 -270 0 0 0.25 0.25 {}
C {devices/ind.sym} 100 -600 0 0 {name=Lt value=1.26n m=1}
N 100 -630 100 -650 {lab=vcc}
C {devices/lab_pin.sym} 100 -650 1 0 {name=l82 sig_type=std_logic lab=vcc}
N 100 -570 100 -550 {lab=lt_loss}
C {devices/lab_pin.sym} 100 -550 3 0 {name=l84 sig_type=std_logic lab=lt_loss}
T {1.26 nH tunes the collector with Cout} 140 -620 0 0 0.25 0.25 {}
C {devices/res.sym} 100 -480 0 0 {name=Rlt value=6.333 m=1}
N 100 -510 100 -530 {lab=lt_loss}
C {devices/lab_pin.sym} 100 -530 1 0 {name=l88 sig_type=std_logic lab=lt_loss}
N 100 -450 100 -430 {lab=coll}
C {devices/lab_pin.sym} 100 -430 3 0 {name=l90 sig_type=std_logic lab=coll}
T {6.33 ohm, Q 15 at 12 GHz} 140 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=Rt w=2e-06 l=3.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 -530 300 -550 {lab=vcc}
C {devices/lab_pin.sym} 300 -550 1 0 {name=l94 sig_type=std_logic lab=vcc}
N 300 -470 300 -450 {lab=coll}
C {devices/lab_pin.sym} 300 -450 3 0 {name=l96 sig_type=std_logic lab=coll}
T {464 ohm sets the gain near 17.5 dB and keeps mu above 1.5} 340 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=Cout model=cap_cmim w=9.93e-6 l=9.93e-6 m=1 spiceprefix=X}
N 400 -230 400 -250 {lab=coll}
C {devices/lab_pin.sym} 400 -250 1 0 {name=l100 sig_type=std_logic lab=coll}
N 400 -170 400 -150 {lab=out}
C {devices/lab_pin.sym} 400 -150 3 0 {name=l102 sig_type=std_logic lab=out}
T {148 fF series match to 50 ohm, DC block} 440 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Ro w=2e-06 l=1.40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 -30 600 -50 {lab=out}
C {devices/lab_pin.sym} 600 -50 1 0 {name=l106 sig_type=std_logic lab=out}
N 600 30 600 50 {lab=vss}
C {devices/lab_pin.sym} 600 50 3 0 {name=l108 sig_type=std_logic lab=vss}
T {216 ohm holds |S22| below 0.8 down to 0.1 GHz, so mu stays above 1} 640 -20 0 0 0.25 0.25 {}
T {estimated wire loads} 200 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=Cw_in model=cparasitic C=5f spiceprefix=X}
N 200 220 200 200 {lab=in}
C {devices/lab_pin.sym} 200 200 1 0 {name=l113 sig_type=std_logic lab=in}
N 200 280 200 300 {lab=vss}
C {devices/lab_pin.sym} 200 300 3 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 250 0 0 {name=Cw_base model=cparasitic C=4f spiceprefix=X}
N 320 220 320 200 {lab=base}
C {devices/lab_pin.sym} 320 200 1 0 {name=l118 sig_type=std_logic lab=base}
N 320 280 320 300 {lab=vss}
C {devices/lab_pin.sym} 320 300 3 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 250 0 0 {name=Cw_coll model=cparasitic C=8f spiceprefix=X}
N 440 220 440 200 {lab=coll}
C {devices/lab_pin.sym} 440 200 1 0 {name=l123 sig_type=std_logic lab=coll}
N 440 280 440 300 {lab=vss}
C {devices/lab_pin.sym} 440 300 3 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 250 0 0 {name=Cw_out model=cparasitic C=5f spiceprefix=X}
N 560 220 560 200 {lab=out}
C {devices/lab_pin.sym} 560 200 1 0 {name=l128 sig_type=std_logic lab=out}
N 560 280 560 300 {lab=vss}
C {devices/lab_pin.sym} 560 300 3 0 {name=l130 sig_type=std_logic lab=vss}
