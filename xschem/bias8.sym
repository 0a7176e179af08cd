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
B 5 -102.5 -82.5 -97.5 -77.5 {name=iref dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pd dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=ib_rx0 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=ib_rx1 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=ib_rx2 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ib_cv0 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ib_cv1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ib_cv2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ib_cv3 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ib_cv4 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=ib_cv5 dir=out}
B 5 -52.5 117.5 -47.5 122.5 {name=vdd dir=inout}
B 5 -12.5 117.5 -7.5 122.5 {name=vss dir=inout}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
T {iref} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {pd} -75 -66 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {ib_rx0} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {ib_rx1} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {ib_rx2} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {ib_cv0} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {ib_cv1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {ib_cv2} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {ib_cv3} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {ib_cv4} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {ib_cv5} 75 74 0 1 0.2 0.2 {}
L 4 -50 100 -50 120 {}
T {vdd} -56 95 3 0 0.2 0.2 {}
L 4 -10 100 -10 120 {}
T {vss} -16 95 3 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} -40 140 0 0 0.2 0.2 {}
