v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=inp dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=inn dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=outp dir=out}
B 5 87.5 7.5 92.5 12.5 {name=outn dir=out}
B 5 -42.5 47.5 -37.5 52.5 {name=ibias dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=vdd dir=inout}
B 5 37.5 47.5 42.5 52.5 {name=vss dir=inout}
L 4 -70 -30 70 -30 {}
L 4 -70 30 70 30 {}
L 4 -70 -30 -70 30 {}
L 4 70 -30 70 30 {}
L 4 -90 -10 -70 -10 {}
T {inp} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
T {inn} -65 4 0 0 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {outp} 65 -16 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
T {outn} 65 4 0 1 0.2 0.2 {}
L 4 -40 30 -40 50 {}
T {ibias} -46 25 3 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {vdd} -6 25 3 0 0.2 0.2 {}
L 4 40 30 40 50 {}
T {vss} 34 25 3 0 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 70 0 0 0.2 0.2 {}
