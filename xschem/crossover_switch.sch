v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -620 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=flip}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=flip_b}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
T {PORTS} -420 -780 0 0 0.25 0.25 {}
T {STRAIGHT PAIR} -120 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -640 0 0 {name=M1
l=0.13u
w=264u
ng=44
m=1
as=51.96p ad=50.16p ps=293.3u pd=280.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -670 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -640 0 0 {name=l12 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 -610 0 1 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -640 0 1 {name=l14 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M2
l=0.13u
w=264u
ng=44
m=1
as=51.96p ad=50.16p ps=293.3u pd=280.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -510 0 1 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -480 0 0 {name=l17 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 20 -450 0 1 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -480 0 1 {name=l19 sig_type=std_logic lab=well}
T {264 um each: 6.7 ohm differential at ss_hot against 8} 80 -700 0 0 0.25 0.25 {}
T {44 fingers of 6 um, drains on the inner diffusions} 80 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -160 -610 0 0 {name=R1
w=0.5e-6
l=6.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 -640 0 1 {name=l23 sig_type=std_logic lab=gate1}
C {lab_pin.sym} -160 -580 0 1 {name=l24 sig_type=std_logic lab=flip_b}
C {sg13g2_pr/rppd.sym} -160 -450 0 0 {name=R2
w=0.5e-6
l=6.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 -480 0 1 {name=l26 sig_type=std_logic lab=gate2}
C {lab_pin.sym} -160 -420 0 1 {name=l27 sig_type=std_logic lab=flip_b}
T {3.3 k: tau about 1.5 ns with 430 fF of gate, which keeps steering inside 6 ns} -330 -560 0 0 0.25 0.25 {}
T {CROSS PAIR} -120 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=M3
l=0.13u
w=264u
ng=44
m=1
as=51.96p ad=50.16p ps=293.3u pd=280.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -350 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -320 0 0 {name=l32 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 20 -290 0 1 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -320 0 1 {name=l34 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M4
l=0.13u
w=264u
ng=44
m=1
as=51.96p ad=50.16p ps=293.3u pd=280.7u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -190 0 1 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -160 0 0 {name=l37 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 20 -130 0 1 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -160 0 1 {name=l39 sig_type=std_logic lab=well}
C {sg13g2_pr/rppd.sym} -160 -290 0 0 {name=R3
w=0.5e-6
l=6.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 -320 0 1 {name=l41 sig_type=std_logic lab=gate3}
C {lab_pin.sym} -160 -260 0 1 {name=l42 sig_type=std_logic lab=flip}
C {sg13g2_pr/rppd.sym} -160 -130 0 0 {name=R4
w=0.5e-6
l=6.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 -160 0 1 {name=l44 sig_type=std_logic lab=gate4}
C {lab_pin.sym} -160 -100 0 1 {name=l45 sig_type=std_logic lab=flip}
T {Each gate has its own feed, so it follows its own channel at 12 GHz} 80 -380 0 0 0.25 0.25 {}
T {ISOLATED P-WELL} 400 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 500 -620 0 0 {name=D1
model=isolbox
l=24.2u
w=56.58u
spiceprefix=X}
C {lab_pin.sym} 500 -680 0 1 {name=l49 sig_type=std_logic lab=well}
C {lab_pin.sym} 500 -620 0 1 {name=l50 sig_type=std_logic lab=ring}
C {lab_pin.sym} 500 -560 0 1 {name=l51 sig_type=std_logic lab=vss}
T {24.2 x 56.58 um, as drawn around the four devices in two columns} 560 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 700 -640 0 0 {name=R5
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 -670 0 1 {name=l54 sig_type=std_logic lab=well}
C {lab_pin.sym} 700 -610 0 1 {name=l55 sig_type=std_logic lab=vss}
T {50 k: the wells follow the channels at 12 GHz} 720 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 700 -480 0 0 {name=R6
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 -510 0 1 {name=l56 sig_type=std_logic lab=ring}
C {lab_pin.sym} 700 -450 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {50 k: the ring sits at vdd, so both junctions of the isolbox are reverse biased} 720 -540 0 0 0.25 0.25 {}
T {The ring must not be tied to the p-well: at 0 V the deep n-well's junctions} 400 -420 0 0 0.25 0.25 {}
T {have their largest capacitance, and A and C carry it.} 400 -400 0 0 0.25 0.25 {}
T {WIRE LOADS} 400 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 420 -100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l63 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -70 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 -100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l66 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 -100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 -70 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 -100 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l72 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 -70 0 1 {name=l73 sig_type=std_logic lab=vss}
T {Estimate: 40 um of TopMetal1 to each port} 400 -40 0 0 0.25 0.25 {}
