v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -2.5 -117.5 2.5 {name=p dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=n dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=code0 dir=in}
B 5 117.5 17.5 122.5 22.5 {name=code1 dir=in}
B 5 117.5 37.5 122.5 42.5 {name=code2 dir=in}
B 5 117.5 57.5 122.5 62.5 {name=code3 dir=in}
B 5 117.5 77.5 122.5 82.5 {name=code4 dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
L 4 -120 0 -100 0 {}
T {p} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {n} -95 14 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {code0} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {code1} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {code2} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {code3} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {code4} 95 74 0 1 0.2 0.2 {}
L 4 0 120 0 140 {}
T {vss} -10 104 0 0 0.2 0.2 {}
L 4 -40 120 -40 140 {}
T {vdd} -50 104 0 0 0.2 0.2 {}
T {@symname} -95 124 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.25 0.25 {}
