v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 80 -40 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vcc dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=bias dir=out}
B 5 97.5 17.5 102.5 22.5 {name=cascode dir=out}
T {en} -75 -26 0 0 0.2 0.2 {}
T {bias} 75 -26 0 1 0.2 0.2 {}
T {cascode} 75 14 0 1 0.2 0.2 {}
T {vcc} -48 -55 0 0 0.2 0.2 {}
T {vss} -48 40 0 0 0.2 0.2 {}
T {lna_bias} -70 -12 0 0 0.3 0.3 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
