v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 100 -40 80 -40 {}
L 4 -40 -100 -40 -80 {}
L 4 -40 100 -40 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vcc dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=bias dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=cascode dir=in}
T {in} -75 -46 0 0 0.2 0.2 {}
T {bias} -75 -6 0 0 0.2 0.2 {}
T {cascode} -75 34 0 0 0.2 0.2 {}
T {out} 75 -46 0 1 0.2 0.2 {}
T {vcc} -48 -75 0 0 0.2 0.2 {}
T {vss} -48 60 0 0 0.2 0.2 {}
T {lna} -70 -12 0 0 0.3 0.3 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
