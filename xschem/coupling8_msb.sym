v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=stage1_a dir=in}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=stage1_b dir=in}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=stage3_a dir=inout}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=stage3_b dir=inout}
L 4 -40 -80 -40 -60 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdrv dir=inout}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {stage1_a} -95 -25 0 0 0.2 0.2 {}
T {stage1_b} -95 15 0 0 0.2 0.2 {}
T {stage3_a} 95 -25 0 1 0.2 0.2 {}
T {stage3_b} 95 15 0 1 0.2 0.2 {}
T {vdd} -35 -55 0 0 0.2 0.2 {}
T {vdrv} 5 -55 0 0 0.2 0.2 {}
T {vss} -35 40 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
