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
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in dir=in}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=out dir=out}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=stage1 dir=out}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=stage3 dir=inout}
L 4 -40 -100 -40 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdrv dir=inout}
L 4 -40 80 -40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
T {in} -95 -45 0 0 0.2 0.2 {}
T {out} 95 -45 0 1 0.2 0.2 {}
T {stage1} 95 -5 0 1 0.2 0.2 {}
T {stage3} 95 35 0 1 0.2 0.2 {}
T {vdd} -35 -75 0 0 0.2 0.2 {}
T {vdrv} 5 -75 0 0 0.2 0.2 {}
T {vss} -35 60 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
