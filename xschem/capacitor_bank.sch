v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=code0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 0 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 40 0 0 {name=p7 lab=code4}
C {iopin.sym} -400 80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p8 lab=vss}
T {PORTS} -420 -280 0 0 0.25 0.25 {}
T {UNITS} -200 -640 0 0 0.25 0.25 {}
T {C 6.8 x 6.8 um, about 70 fF: LSB 4.0 mS, so 15 steps reach 60 mS at tt} -200 -610 0 0 0.25 0.25 {}
T {M 8 x 6 um for each unit it carries, drawn as one segment under each unit} -200 -590 0 0 0.25 0.25 {}
T {RD 39 k per unit across each switch: DC path for its node, tau 2.6 ns, off-state Q near 100} -200 -570 0 0 0.25 0.25 {}
T {One switch per bit, so that the whole-circuit transients stay within their CPU budget.} -200 -550 0 0 0.25 0.25 {}
T {Bottom plates face the switches, so p sees only top plates and its wire.} -200 -530 0 0 0.25 0.25 {}
T {M: drains (the capacitor side) on the inner diffusions of each segment} -200 -510 0 0 0.25 0.25 {}
T {BIT 0} -200 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -160 110 0 0 {name=R0
w=0.5e-6
l=34.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 80 0 1 {name=l19 sig_type=std_logic lab=gate0}
C {lab_pin.sym} -160 140 0 1 {name=l20 sig_type=std_logic lab=code0}
T {1 x 79 fF of gate, tau about 1.5 ns like the crossover} -330 160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0_0
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l23 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 30 0 1 {name=l24 sig_type=std_logic lab=x0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 110 0 0 {name=M0
l=0.13u
w=48u
ng=8
m=1
as=10.92p ad=9.12p ps=63.64u pd=51.04u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 80 0 1 {name=l26 sig_type=std_logic lab=x0}
C {lab_pin.sym} -40 110 0 0 {name=l27 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 0 140 0 1 {name=l28 sig_type=std_logic lab=n}
C {lab_pin.sym} 0 110 0 1 {name=l29 sig_type=std_logic lab=n}
C {sg13g2_pr/rhigh.sym} 80 110 0 0 {name=RD0
w=0.5e-6
l=13e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 80 80 0 1 {name=l31 sig_type=std_logic lab=x0}
C {lab_pin.sym} 80 140 0 1 {name=l32 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cpara.sym} 160 110 0 0 {name=CX0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 160 80 0 1 {name=l34 sig_type=std_logic lab=x0}
C {lab_pin.sym} 160 140 0 1 {name=l35 sig_type=std_logic lab=vss}
T {BIT 1} -200 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -160 510 0 0 {name=R1
w=0.5e-6
l=17.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 480 0 1 {name=l38 sig_type=std_logic lab=gate1}
C {lab_pin.sym} -160 540 0 1 {name=l39 sig_type=std_logic lab=code1}
T {2 x 79 fF of gate, tau about 1.5 ns like the crossover} -330 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1_0
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l42 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 430 0 1 {name=l43 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 510 0 0 {name=M1
l=0.13u
w=96u
ng=16
m=1
as=21.84p ad=18.24p ps=127.28u pd=102.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 480 0 1 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} -40 510 0 0 {name=l46 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 0 540 0 1 {name=l47 sig_type=std_logic lab=n}
C {lab_pin.sym} 0 510 0 1 {name=l48 sig_type=std_logic lab=n}
C {sg13g2_pr/rhigh.sym} 80 510 0 0 {name=RD1
w=0.5e-6
l=13e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=2}
C {lab_pin.sym} 80 480 0 1 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 540 0 1 {name=l51 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cpara.sym} 160 510 0 0 {name=CX1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 480 0 1 {name=l53 sig_type=std_logic lab=x1}
C {lab_pin.sym} 160 540 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 400 0 0 {name=C1_1
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 370 0 1 {name=l56 sig_type=std_logic lab=p}
C {lab_pin.sym} 240 430 0 1 {name=l57 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 480 0 1 {name=l59 sig_type=std_logic lab=x1}
C {lab_pin.sym} 200 510 0 0 {name=l60 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 240 540 0 1 {name=l61 sig_type=std_logic lab=n}
C {lab_pin.sym} 240 510 0 1 {name=l62 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 480 0 1 {name=l64 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 540 0 1 {name=l65 sig_type=std_logic lab=n}
C {lab_pin.sym} 400 480 0 1 {name=l67 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 540 0 1 {name=l68 sig_type=std_logic lab=vss}
T {BIT 2} -200 740 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -160 910 0 0 {name=R2
w=0.5e-6
l=8.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 880 0 1 {name=l71 sig_type=std_logic lab=gate2}
C {lab_pin.sym} -160 940 0 1 {name=l72 sig_type=std_logic lab=code2}
T {4 x 79 fF of gate, tau about 1.5 ns like the crossover} -330 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2_0
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l75 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 830 0 1 {name=l76 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 910 0 0 {name=M2
l=0.13u
w=192u
ng=32
m=1
as=43.68p ad=36.48p ps=254.56u pd=204.16u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 880 0 1 {name=l78 sig_type=std_logic lab=x2}
C {lab_pin.sym} -40 910 0 0 {name=l79 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 0 940 0 1 {name=l80 sig_type=std_logic lab=n}
C {lab_pin.sym} 0 910 0 1 {name=l81 sig_type=std_logic lab=n}
C {sg13g2_pr/rhigh.sym} 80 910 0 0 {name=RD2
w=0.5e-6
l=13e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=4}
C {lab_pin.sym} 80 880 0 1 {name=l83 sig_type=std_logic lab=x2}
C {lab_pin.sym} 80 940 0 1 {name=l84 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cpara.sym} 160 910 0 0 {name=CX2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 160 880 0 1 {name=l86 sig_type=std_logic lab=x2}
C {lab_pin.sym} 160 940 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 800 0 0 {name=C2_1
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 770 0 1 {name=l89 sig_type=std_logic lab=p}
C {lab_pin.sym} 240 830 0 1 {name=l90 sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 880 0 1 {name=l92 sig_type=std_logic lab=x2}
C {lab_pin.sym} 200 910 0 0 {name=l93 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 240 940 0 1 {name=l94 sig_type=std_logic lab=n}
C {lab_pin.sym} 240 910 0 1 {name=l95 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 880 0 1 {name=l97 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 940 0 1 {name=l98 sig_type=std_logic lab=n}
C {lab_pin.sym} 400 880 0 1 {name=l100 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 940 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 800 0 0 {name=C2_2
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l103 sig_type=std_logic lab=p}
C {lab_pin.sym} 480 830 0 1 {name=l104 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 880 0 1 {name=l106 sig_type=std_logic lab=x2}
C {lab_pin.sym} 440 910 0 0 {name=l107 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 480 940 0 1 {name=l108 sig_type=std_logic lab=n}
C {lab_pin.sym} 480 910 0 1 {name=l109 sig_type=std_logic lab=n}
C {lab_pin.sym} 560 880 0 1 {name=l111 sig_type=std_logic lab=x2}
C {lab_pin.sym} 560 940 0 1 {name=l112 sig_type=std_logic lab=n}
C {lab_pin.sym} 640 880 0 1 {name=l114 sig_type=std_logic lab=x2}
C {lab_pin.sym} 640 940 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=C2_3
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l117 sig_type=std_logic lab=p}
C {lab_pin.sym} 720 830 0 1 {name=l118 sig_type=std_logic lab=x2}
C {lab_pin.sym} 720 880 0 1 {name=l120 sig_type=std_logic lab=x2}
C {lab_pin.sym} 680 910 0 0 {name=l121 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 720 940 0 1 {name=l122 sig_type=std_logic lab=n}
C {lab_pin.sym} 720 910 0 1 {name=l123 sig_type=std_logic lab=n}
C {lab_pin.sym} 800 880 0 1 {name=l125 sig_type=std_logic lab=x2}
C {lab_pin.sym} 800 940 0 1 {name=l126 sig_type=std_logic lab=n}
C {lab_pin.sym} 880 880 0 1 {name=l128 sig_type=std_logic lab=x2}
C {lab_pin.sym} 880 940 0 1 {name=l129 sig_type=std_logic lab=vss}
T {BIT 3} -200 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -160 1310 0 0 {name=R3
w=0.5e-6
l=4.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 1280 0 1 {name=l132 sig_type=std_logic lab=gate3}
C {lab_pin.sym} -160 1340 0 1 {name=l133 sig_type=std_logic lab=code3}
T {8 x 79 fF of gate, tau about 1.5 ns like the crossover} -330 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C3_0
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l136 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 1230 0 1 {name=l137 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1310 0 0 {name=M3
l=0.13u
w=384u
ng=64
m=1
as=87.36p ad=72.96p ps=509.12u pd=408.32u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 1280 0 1 {name=l139 sig_type=std_logic lab=x3}
C {lab_pin.sym} -40 1310 0 0 {name=l140 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 0 1340 0 1 {name=l141 sig_type=std_logic lab=n}
C {lab_pin.sym} 0 1310 0 1 {name=l142 sig_type=std_logic lab=n}
C {sg13g2_pr/rhigh.sym} 80 1310 0 0 {name=RD3
w=0.5e-6
l=13e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=8}
C {lab_pin.sym} 80 1280 0 1 {name=l144 sig_type=std_logic lab=x3}
C {lab_pin.sym} 80 1340 0 1 {name=l145 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cpara.sym} 160 1310 0 0 {name=CX3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 160 1280 0 1 {name=l147 sig_type=std_logic lab=x3}
C {lab_pin.sym} 160 1340 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1200 0 0 {name=C3_1
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 1170 0 1 {name=l150 sig_type=std_logic lab=p}
C {lab_pin.sym} 240 1230 0 1 {name=l151 sig_type=std_logic lab=x3}
C {lab_pin.sym} 240 1280 0 1 {name=l153 sig_type=std_logic lab=x3}
C {lab_pin.sym} 200 1310 0 0 {name=l154 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 240 1340 0 1 {name=l155 sig_type=std_logic lab=n}
C {lab_pin.sym} 240 1310 0 1 {name=l156 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 1280 0 1 {name=l158 sig_type=std_logic lab=x3}
C {lab_pin.sym} 320 1340 0 1 {name=l159 sig_type=std_logic lab=n}
C {lab_pin.sym} 400 1280 0 1 {name=l161 sig_type=std_logic lab=x3}
C {lab_pin.sym} 400 1340 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1200 0 0 {name=C3_2
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l164 sig_type=std_logic lab=p}
C {lab_pin.sym} 480 1230 0 1 {name=l165 sig_type=std_logic lab=x3}
C {lab_pin.sym} 480 1280 0 1 {name=l167 sig_type=std_logic lab=x3}
C {lab_pin.sym} 440 1310 0 0 {name=l168 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 480 1340 0 1 {name=l169 sig_type=std_logic lab=n}
C {lab_pin.sym} 480 1310 0 1 {name=l170 sig_type=std_logic lab=n}
C {lab_pin.sym} 560 1280 0 1 {name=l172 sig_type=std_logic lab=x3}
C {lab_pin.sym} 560 1340 0 1 {name=l173 sig_type=std_logic lab=n}
C {lab_pin.sym} 640 1280 0 1 {name=l175 sig_type=std_logic lab=x3}
C {lab_pin.sym} 640 1340 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=C3_3
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l178 sig_type=std_logic lab=p}
C {lab_pin.sym} 720 1230 0 1 {name=l179 sig_type=std_logic lab=x3}
C {lab_pin.sym} 720 1280 0 1 {name=l181 sig_type=std_logic lab=x3}
C {lab_pin.sym} 680 1310 0 0 {name=l182 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 720 1340 0 1 {name=l183 sig_type=std_logic lab=n}
C {lab_pin.sym} 720 1310 0 1 {name=l184 sig_type=std_logic lab=n}
C {lab_pin.sym} 800 1280 0 1 {name=l186 sig_type=std_logic lab=x3}
C {lab_pin.sym} 800 1340 0 1 {name=l187 sig_type=std_logic lab=n}
C {lab_pin.sym} 880 1280 0 1 {name=l189 sig_type=std_logic lab=x3}
C {lab_pin.sym} 880 1340 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=C3_4
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l192 sig_type=std_logic lab=p}
C {lab_pin.sym} 960 1230 0 1 {name=l193 sig_type=std_logic lab=x3}
C {lab_pin.sym} 960 1280 0 1 {name=l195 sig_type=std_logic lab=x3}
C {lab_pin.sym} 920 1310 0 0 {name=l196 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 960 1340 0 1 {name=l197 sig_type=std_logic lab=n}
C {lab_pin.sym} 960 1310 0 1 {name=l198 sig_type=std_logic lab=n}
C {lab_pin.sym} 1040 1280 0 1 {name=l200 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1040 1340 0 1 {name=l201 sig_type=std_logic lab=n}
C {lab_pin.sym} 1120 1280 0 1 {name=l203 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1120 1340 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C3_5
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l206 sig_type=std_logic lab=p}
C {lab_pin.sym} 1200 1230 0 1 {name=l207 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1200 1280 0 1 {name=l209 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1160 1310 0 0 {name=l210 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1200 1340 0 1 {name=l211 sig_type=std_logic lab=n}
C {lab_pin.sym} 1200 1310 0 1 {name=l212 sig_type=std_logic lab=n}
C {lab_pin.sym} 1280 1280 0 1 {name=l214 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1280 1340 0 1 {name=l215 sig_type=std_logic lab=n}
C {lab_pin.sym} 1360 1280 0 1 {name=l217 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1360 1340 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1200 0 0 {name=C3_6
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 1 {name=l220 sig_type=std_logic lab=p}
C {lab_pin.sym} 1440 1230 0 1 {name=l221 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1440 1280 0 1 {name=l223 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1400 1310 0 0 {name=l224 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1440 1340 0 1 {name=l225 sig_type=std_logic lab=n}
C {lab_pin.sym} 1440 1310 0 1 {name=l226 sig_type=std_logic lab=n}
C {lab_pin.sym} 1520 1280 0 1 {name=l228 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1520 1340 0 1 {name=l229 sig_type=std_logic lab=n}
C {lab_pin.sym} 1600 1280 0 1 {name=l231 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1600 1340 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1200 0 0 {name=C3_7
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 1 {name=l234 sig_type=std_logic lab=p}
C {lab_pin.sym} 1680 1230 0 1 {name=l235 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1680 1280 0 1 {name=l237 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1640 1310 0 0 {name=l238 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1680 1340 0 1 {name=l239 sig_type=std_logic lab=n}
C {lab_pin.sym} 1680 1310 0 1 {name=l240 sig_type=std_logic lab=n}
C {lab_pin.sym} 1760 1280 0 1 {name=l242 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1760 1340 0 1 {name=l243 sig_type=std_logic lab=n}
C {lab_pin.sym} 1840 1280 0 1 {name=l245 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1840 1340 0 1 {name=l246 sig_type=std_logic lab=vss}
T {BIT 4} -200 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -160 1710 0 0 {name=R4
w=0.5e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -160 1680 0 1 {name=l249 sig_type=std_logic lab=gate4}
C {lab_pin.sym} -160 1740 0 1 {name=l250 sig_type=std_logic lab=code4}
T {16 x 79 fF of gate, tau about 1.5 ns like the crossover} -330 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C4_0
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l253 sig_type=std_logic lab=p}
C {lab_pin.sym} 0 1630 0 1 {name=l254 sig_type=std_logic lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1710 0 0 {name=M4
l=0.13u
w=768u
ng=128
m=1
as=174.72p ad=145.92p ps=1018.24u pd=816.64u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 1680 0 1 {name=l256 sig_type=std_logic lab=x4}
C {lab_pin.sym} -40 1710 0 0 {name=l257 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 0 1740 0 1 {name=l258 sig_type=std_logic lab=n}
C {lab_pin.sym} 0 1710 0 1 {name=l259 sig_type=std_logic lab=n}
C {sg13g2_pr/rhigh.sym} 80 1710 0 0 {name=RD4
w=0.5e-6
l=13e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=16}
C {lab_pin.sym} 80 1680 0 1 {name=l261 sig_type=std_logic lab=x4}
C {lab_pin.sym} 80 1740 0 1 {name=l262 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cpara.sym} 160 1710 0 0 {name=CX4 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 160 1680 0 1 {name=l264 sig_type=std_logic lab=x4}
C {lab_pin.sym} 160 1740 0 1 {name=l265 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1600 0 0 {name=C4_1
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 1570 0 1 {name=l267 sig_type=std_logic lab=p}
C {lab_pin.sym} 240 1630 0 1 {name=l268 sig_type=std_logic lab=x4}
C {lab_pin.sym} 240 1680 0 1 {name=l270 sig_type=std_logic lab=x4}
C {lab_pin.sym} 200 1710 0 0 {name=l271 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 240 1740 0 1 {name=l272 sig_type=std_logic lab=n}
C {lab_pin.sym} 240 1710 0 1 {name=l273 sig_type=std_logic lab=n}
C {lab_pin.sym} 320 1680 0 1 {name=l275 sig_type=std_logic lab=x4}
C {lab_pin.sym} 320 1740 0 1 {name=l276 sig_type=std_logic lab=n}
C {lab_pin.sym} 400 1680 0 1 {name=l278 sig_type=std_logic lab=x4}
C {lab_pin.sym} 400 1740 0 1 {name=l279 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1600 0 0 {name=C4_2
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 1570 0 1 {name=l281 sig_type=std_logic lab=p}
C {lab_pin.sym} 480 1630 0 1 {name=l282 sig_type=std_logic lab=x4}
C {lab_pin.sym} 480 1680 0 1 {name=l284 sig_type=std_logic lab=x4}
C {lab_pin.sym} 440 1710 0 0 {name=l285 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 480 1740 0 1 {name=l286 sig_type=std_logic lab=n}
C {lab_pin.sym} 480 1710 0 1 {name=l287 sig_type=std_logic lab=n}
C {lab_pin.sym} 560 1680 0 1 {name=l289 sig_type=std_logic lab=x4}
C {lab_pin.sym} 560 1740 0 1 {name=l290 sig_type=std_logic lab=n}
C {lab_pin.sym} 640 1680 0 1 {name=l292 sig_type=std_logic lab=x4}
C {lab_pin.sym} 640 1740 0 1 {name=l293 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1600 0 0 {name=C4_3
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l295 sig_type=std_logic lab=p}
C {lab_pin.sym} 720 1630 0 1 {name=l296 sig_type=std_logic lab=x4}
C {lab_pin.sym} 720 1680 0 1 {name=l298 sig_type=std_logic lab=x4}
C {lab_pin.sym} 680 1710 0 0 {name=l299 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 720 1740 0 1 {name=l300 sig_type=std_logic lab=n}
C {lab_pin.sym} 720 1710 0 1 {name=l301 sig_type=std_logic lab=n}
C {lab_pin.sym} 800 1680 0 1 {name=l303 sig_type=std_logic lab=x4}
C {lab_pin.sym} 800 1740 0 1 {name=l304 sig_type=std_logic lab=n}
C {lab_pin.sym} 880 1680 0 1 {name=l306 sig_type=std_logic lab=x4}
C {lab_pin.sym} 880 1740 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1600 0 0 {name=C4_4
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 960 1570 0 1 {name=l309 sig_type=std_logic lab=p}
C {lab_pin.sym} 960 1630 0 1 {name=l310 sig_type=std_logic lab=x4}
C {lab_pin.sym} 960 1680 0 1 {name=l312 sig_type=std_logic lab=x4}
C {lab_pin.sym} 920 1710 0 0 {name=l313 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 960 1740 0 1 {name=l314 sig_type=std_logic lab=n}
C {lab_pin.sym} 960 1710 0 1 {name=l315 sig_type=std_logic lab=n}
C {lab_pin.sym} 1040 1680 0 1 {name=l317 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1040 1740 0 1 {name=l318 sig_type=std_logic lab=n}
C {lab_pin.sym} 1120 1680 0 1 {name=l320 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1120 1740 0 1 {name=l321 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C4_5
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l323 sig_type=std_logic lab=p}
C {lab_pin.sym} 1200 1630 0 1 {name=l324 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1200 1680 0 1 {name=l326 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1160 1710 0 0 {name=l327 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1200 1740 0 1 {name=l328 sig_type=std_logic lab=n}
C {lab_pin.sym} 1200 1710 0 1 {name=l329 sig_type=std_logic lab=n}
C {lab_pin.sym} 1280 1680 0 1 {name=l331 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1280 1740 0 1 {name=l332 sig_type=std_logic lab=n}
C {lab_pin.sym} 1360 1680 0 1 {name=l334 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1360 1740 0 1 {name=l335 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1600 0 0 {name=C4_6
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 1 {name=l337 sig_type=std_logic lab=p}
C {lab_pin.sym} 1440 1630 0 1 {name=l338 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1440 1680 0 1 {name=l340 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1400 1710 0 0 {name=l341 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1440 1740 0 1 {name=l342 sig_type=std_logic lab=n}
C {lab_pin.sym} 1440 1710 0 1 {name=l343 sig_type=std_logic lab=n}
C {lab_pin.sym} 1520 1680 0 1 {name=l345 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1520 1740 0 1 {name=l346 sig_type=std_logic lab=n}
C {lab_pin.sym} 1600 1680 0 1 {name=l348 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1600 1740 0 1 {name=l349 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 1600 0 0 {name=C4_7
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 1 {name=l351 sig_type=std_logic lab=p}
C {lab_pin.sym} 1680 1630 0 1 {name=l352 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1680 1680 0 1 {name=l354 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1640 1710 0 0 {name=l355 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1680 1740 0 1 {name=l356 sig_type=std_logic lab=n}
C {lab_pin.sym} 1680 1710 0 1 {name=l357 sig_type=std_logic lab=n}
C {lab_pin.sym} 1760 1680 0 1 {name=l359 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1760 1740 0 1 {name=l360 sig_type=std_logic lab=n}
C {lab_pin.sym} 1840 1680 0 1 {name=l362 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1840 1740 0 1 {name=l363 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1600 0 0 {name=C4_8
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 1 {name=l365 sig_type=std_logic lab=p}
C {lab_pin.sym} 1920 1630 0 1 {name=l366 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1920 1680 0 1 {name=l368 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1880 1710 0 0 {name=l369 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1920 1740 0 1 {name=l370 sig_type=std_logic lab=n}
C {lab_pin.sym} 1920 1710 0 1 {name=l371 sig_type=std_logic lab=n}
C {lab_pin.sym} 2000 1680 0 1 {name=l373 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2000 1740 0 1 {name=l374 sig_type=std_logic lab=n}
C {lab_pin.sym} 2080 1680 0 1 {name=l376 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2080 1740 0 1 {name=l377 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 1600 0 0 {name=C4_9
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2160 1570 0 1 {name=l379 sig_type=std_logic lab=p}
C {lab_pin.sym} 2160 1630 0 1 {name=l380 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2160 1680 0 1 {name=l382 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2120 1710 0 0 {name=l383 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2160 1740 0 1 {name=l384 sig_type=std_logic lab=n}
C {lab_pin.sym} 2160 1710 0 1 {name=l385 sig_type=std_logic lab=n}
C {lab_pin.sym} 2240 1680 0 1 {name=l387 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2240 1740 0 1 {name=l388 sig_type=std_logic lab=n}
C {lab_pin.sym} 2320 1680 0 1 {name=l390 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2320 1740 0 1 {name=l391 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=C4_10
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l393 sig_type=std_logic lab=p}
C {lab_pin.sym} 2400 1630 0 1 {name=l394 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2400 1680 0 1 {name=l396 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2360 1710 0 0 {name=l397 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2400 1740 0 1 {name=l398 sig_type=std_logic lab=n}
C {lab_pin.sym} 2400 1710 0 1 {name=l399 sig_type=std_logic lab=n}
C {lab_pin.sym} 2480 1680 0 1 {name=l401 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2480 1740 0 1 {name=l402 sig_type=std_logic lab=n}
C {lab_pin.sym} 2560 1680 0 1 {name=l404 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2560 1740 0 1 {name=l405 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 1600 0 0 {name=C4_11
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2640 1570 0 1 {name=l407 sig_type=std_logic lab=p}
C {lab_pin.sym} 2640 1630 0 1 {name=l408 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2640 1680 0 1 {name=l410 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2600 1710 0 0 {name=l411 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2640 1740 0 1 {name=l412 sig_type=std_logic lab=n}
C {lab_pin.sym} 2640 1710 0 1 {name=l413 sig_type=std_logic lab=n}
C {lab_pin.sym} 2720 1680 0 1 {name=l415 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2720 1740 0 1 {name=l416 sig_type=std_logic lab=n}
C {lab_pin.sym} 2800 1680 0 1 {name=l418 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2800 1740 0 1 {name=l419 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2880 1600 0 0 {name=C4_12
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2880 1570 0 1 {name=l421 sig_type=std_logic lab=p}
C {lab_pin.sym} 2880 1630 0 1 {name=l422 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2880 1680 0 1 {name=l424 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2840 1710 0 0 {name=l425 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2880 1740 0 1 {name=l426 sig_type=std_logic lab=n}
C {lab_pin.sym} 2880 1710 0 1 {name=l427 sig_type=std_logic lab=n}
C {lab_pin.sym} 2960 1680 0 1 {name=l429 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2960 1740 0 1 {name=l430 sig_type=std_logic lab=n}
C {lab_pin.sym} 3040 1680 0 1 {name=l432 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3040 1740 0 1 {name=l433 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3120 1600 0 0 {name=C4_13
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3120 1570 0 1 {name=l435 sig_type=std_logic lab=p}
C {lab_pin.sym} 3120 1630 0 1 {name=l436 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3120 1680 0 1 {name=l438 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3080 1710 0 0 {name=l439 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 3120 1740 0 1 {name=l440 sig_type=std_logic lab=n}
C {lab_pin.sym} 3120 1710 0 1 {name=l441 sig_type=std_logic lab=n}
C {lab_pin.sym} 3200 1680 0 1 {name=l443 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3200 1740 0 1 {name=l444 sig_type=std_logic lab=n}
C {lab_pin.sym} 3280 1680 0 1 {name=l446 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3280 1740 0 1 {name=l447 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3360 1600 0 0 {name=C4_14
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 1570 0 1 {name=l449 sig_type=std_logic lab=p}
C {lab_pin.sym} 3360 1630 0 1 {name=l450 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3360 1680 0 1 {name=l452 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3320 1710 0 0 {name=l453 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 3360 1740 0 1 {name=l454 sig_type=std_logic lab=n}
C {lab_pin.sym} 3360 1710 0 1 {name=l455 sig_type=std_logic lab=n}
C {lab_pin.sym} 3440 1680 0 1 {name=l457 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3440 1740 0 1 {name=l458 sig_type=std_logic lab=n}
C {lab_pin.sym} 3520 1680 0 1 {name=l460 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3520 1740 0 1 {name=l461 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 1600 0 0 {name=C4_15
model=cap_cmim
w=6.8e-6
l=6.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3600 1570 0 1 {name=l463 sig_type=std_logic lab=p}
C {lab_pin.sym} 3600 1630 0 1 {name=l464 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3600 1680 0 1 {name=l466 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3560 1710 0 0 {name=l467 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 3600 1740 0 1 {name=l468 sig_type=std_logic lab=n}
C {lab_pin.sym} 3600 1710 0 1 {name=l469 sig_type=std_logic lab=n}
C {lab_pin.sym} 3680 1680 0 1 {name=l471 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3680 1740 0 1 {name=l472 sig_type=std_logic lab=n}
C {lab_pin.sym} 3760 1680 0 1 {name=l474 sig_type=std_logic lab=x4}
C {lab_pin.sym} 3760 1740 0 1 {name=l475 sig_type=std_logic lab=vss}
T {ISOLATED P-WELL} -200 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} -100 2110 0 0 {name=D1
model=isolbox
l=107.9u
w=56.04u
spiceprefix=X}
C {lab_pin.sym} -100 2050 0 1 {name=l478 sig_type=std_logic lab=n}
C {lab_pin.sym} -100 2110 0 1 {name=l479 sig_type=std_logic lab=ring}
C {lab_pin.sym} -100 2170 0 1 {name=l480 sig_type=std_logic lab=vss}
T {The switches share one 107.9 x 56.04 um isolbox (as drawn, under the units), with the p-well on n. Sources and} -40 2040 0 0 0.25 0.25 {}
T {bodies then carry no junction. n is held at 0 V by the shunt inductor and the balun.} -40 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 2250 0 0 {name=RW
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 2220 0 1 {name=l481 sig_type=std_logic lab=ring}
C {lab_pin.sym} 100 2280 0 1 {name=l482 sig_type=std_logic lab=vdd}
T {50 k: the ring sits at vdd, so both junctions of the isolbox are reverse biased} 120 2200 0 0 0.25 0.25 {}
T {WIRE LOADS} -200 2360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -160 2460 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -160 2430 0 1 {name=l486 sig_type=std_logic lab=p}
C {lab_pin.sym} -160 2490 0 1 {name=l487 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 2460 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -40 2430 0 1 {name=l489 sig_type=std_logic lab=n}
C {lab_pin.sym} -40 2490 0 1 {name=l490 sig_type=std_logic lab=vss}
T {Estimates: p grid on TopMetal2 over the array, n grid beside the switches,} -200 2520 0 0 0.25 0.25 {}
T {25 um of Metal2 from each bottom plate to its switch} -200 2540 0 0 0.25 0.25 {}
