v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 -60 0 {}
L 4 60 0 100 0 {}
L 4 -20 -80 -20 -50 {}
L 4 20 -80 20 -50 {}
L 4 0 50 0 80 {}
B 4 -60 -50 60 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdrv dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
P 4 4 -30 -20 -30 20 10 0 -30 -20 {}
T {@symname} -55 -45 0 0 0.2 0.2 {}
T {@name} 65 -25 0 0 0.2 0.2 {}
T {in} -55 -5 0 0 0.15 0.15 {}
T {out} 55 -5 0 1 0.15 0.15 {}
T {vdd} -25 -45 0 0 0.15 0.15 {}
T {vdrv} 15 -45 0 0 0.15 0.15 {}
T {vss} -5 35 0 0 0.15 0.15 {}
