v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=flip dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=flip_b dir=in}
B 5 37.5 77.5 42.5 82.5 {name=vdd dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 -100 -20 100 -20 {}
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
L 4 -40 60 -40 80 {}
T {flip} -50 44 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {flip_b} -10 44 0 0 0.2 0.2 {}
L 4 40 60 40 80 {}
T {vdd} 30 44 0 0 0.2 0.2 {}
L 4 80 60 80 80 {}
T {vss} 70 44 0 0 0.2 0.2 {}
T {@symname} -95 64 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
