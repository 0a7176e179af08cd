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
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pd dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=ib_rx0 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ib_rx1 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ib_cv0 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ib_cv1 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ib_cv2 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=ib_cv3 dir=out}
B 5 -52.5 87.5 -47.5 92.5 {name=vdd dir=inout}
B 5 -12.5 87.5 -7.5 92.5 {name=vss dir=inout}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
T {iref} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {pd} -75 -36 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {ib_rx0} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ib_rx1} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {ib_cv0} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {ib_cv1} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {ib_cv2} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {ib_cv3} 75 44 0 1 0.2 0.2 {}
L 4 -50 70 -50 90 {}
T {vdd} -56 65 3 0 0.2 0.2 {}
L 4 -10 70 -10 90 {}
T {vss} -16 65 3 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} -40 110 0 0 0.2 0.2 {}
