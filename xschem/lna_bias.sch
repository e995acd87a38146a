v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 100 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -700 -500 0 0 {name=p2 lab=vcc}
C {devices/iopin.sym} -700 400 0 0 {name=p3 lab=vss}
C {devices/opin.sym} 700 100 0 0 {name=p4 lab=bias}
C {devices/opin.sym} 700 -100 0 0 {name=p5 lab=cascode}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 100 0 0 {name=Mn model=sg13_hv_nmos spiceprefix=X w=2e-06 l=4.5e-07 ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -480 70 -480 50 {lab=gate}
C {devices/lab_pin.sym} -480 50 1 0 {name=l7 sig_type=std_logic lab=gate}
N -520 100 -540 100 {lab=en}
C {devices/lab_pin.sym} -540 100 0 0 {name=l9 sig_type=std_logic lab=en}
N -480 130 -480 150 {lab=vss}
C {devices/lab_pin.sym} -480 150 3 0 {name=l11 sig_type=std_logic lab=vss}
N -480 100 -460 100 {lab=vss}
C {devices/lab_pin.sym} -460 100 0 1 {name=l13 sig_type=std_logic lab=vss}
T {pulls the switch gate low from 1.2 V logic} -460 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -480 -250 0 0 {name=Rpu w=5e-07 l=67.54e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N -480 -280 -480 -300 {lab=vcc}
C {devices/lab_pin.sym} -480 -300 1 0 {name=l17 sig_type=std_logic lab=vcc}
N -480 -220 -480 -200 {lab=gate}
C {devices/lab_pin.sym} -480 -200 3 0 {name=l19 sig_type=std_logic lab=gate}
T {200 kohm, 12 uA while on and nothing in sleep} -440 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -300 0 0 {name=Mp model=sg13_hv_pmos spiceprefix=X w=4e-05 l=4e-07 ng=8 m=1 as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -230 -330 -230 -350 {lab=vcc}
C {devices/lab_pin.sym} -230 -350 1 0 {name=l23 sig_type=std_logic lab=vcc}
N -270 -300 -290 -300 {lab=gate}
C {devices/lab_pin.sym} -290 -300 0 0 {name=l25 sig_type=std_logic lab=gate}
N -230 -270 -230 -250 {lab=top}
C {devices/lab_pin.sym} -230 -250 3 0 {name=l27 sig_type=std_logic lab=top}
N -230 -300 -210 -300 {lab=vcc}
C {devices/lab_pin.sym} -210 -300 0 1 {name=l29 sig_type=std_logic lab=vcc}
T {cuts the reference and divider currents in sleep, 60 mV drop when on} -210 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rref w=1e-06 l=25.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -230 0 -250 {lab=top}
C {devices/lab_pin.sym} 0 -250 1 0 {name=l33 sig_type=std_logic lab=top}
N 0 -170 0 -150 {lab=bias}
C {devices/lab_pin.sym} 0 -150 3 0 {name=l35 sig_type=std_logic lab=bias}
T {0.25 mA reference, 1/20 of the gain stage} 40 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1 m=1
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
N 120 70 120 50 {lab=bias}
C {devices/lab_pin.sym} 120 50 1 0 {name=l39 sig_type=std_logic lab=bias}
N 80 100 60 100 {lab=bref}
C {devices/lab_pin.sym} 60 100 0 0 {name=l41 sig_type=std_logic lab=bref}
N 120 130 120 150 {lab=vss}
C {devices/lab_pin.sym} 120 150 3 0 {name=l43 sig_type=std_logic lab=vss}
N 120 100 140 100 {lab=vss}
C {devices/lab_pin.sym} 140 100 0 1 {name=l45 sig_type=std_logic lab=vss}
T {Nx=1 against 2 x Nx=10} 140 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 250 0 0 {name=Rmatch w=1e-06 l=154.50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -100 220 -100 200 {lab=bias}
C {devices/lab_pin.sym} -100 200 1 0 {name=l49 sig_type=std_logic lab=bias}
N -100 280 -100 300 {lab=bref}
C {devices/lab_pin.sym} -100 300 3 0 {name=l51 sig_type=std_logic lab=bref}
T {20 x Rfeed, so both bases drop alike} -60 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=Cbias model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
N 300 220 300 200 {lab=bias}
C {devices/lab_pin.sym} 300 200 1 0 {name=l55 sig_type=std_logic lab=bias}
N 300 280 300 300 {lab=vss}
C {devices/lab_pin.sym} 300 300 3 0 {name=l57 sig_type=std_logic lab=vss}
T {0.5 pF, 3.7 ns with Rref, so the gain stage is biased within the wake budget} 340 230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=Rdiv1 w=1e-06 l=13.84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 -430 400 -450 {lab=top}
C {devices/lab_pin.sym} 400 -450 1 0 {name=l61 sig_type=std_logic lab=top}
N 400 -370 400 -350 {lab=cascode}
C {devices/lab_pin.sym} 400 -350 3 0 {name=l63 sig_type=std_logic lab=cascode}
T {divider puts the cascode base near 2.07 V, so each HBT of the LNA holds about 1.25 V of the 1.6 V rating} 440 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=Rdiv2 w=1e-06 l=82.30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 -130 400 -150 {lab=cascode}
C {devices/lab_pin.sym} 400 -150 1 0 {name=l67 sig_type=std_logic lab=cascode}
N 400 -70 400 -50 {lab=vss}
C {devices/lab_pin.sym} 400 -50 3 0 {name=l69 sig_type=std_logic lab=vss}
T {3.1 kohm seen from the cascode base, with Rdiv1} 440 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 550 -100 0 0 {name=Cdiv model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
N 550 -130 550 -150 {lab=cascode}
C {devices/lab_pin.sym} 550 -150 1 0 {name=l72 sig_type=std_logic lab=cascode}
N 550 -70 550 -50 {lab=vss}
C {devices/lab_pin.sym} 550 -50 3 0 {name=l74 sig_type=std_logic lab=vss}
T {0.5 pF, 5 ns with the divider and the LNA's 1 pF} 590 -120 0 0 0.25 0.25 {}
