v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=out dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -95 -65 0 0 0.2 0.2 {}
T {inn} -95 -25 0 0 0.2 0.2 {}
T {out} 95 -65 0 1 0.2 0.2 {}
T {ibias} -95 15 0 0 0.2 0.2 {}
T {pd} -95 55 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
