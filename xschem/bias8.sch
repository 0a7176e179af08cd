v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -160 -620 0 0 {name=p3 lab=ib_rx0}
C {devices/opin.sym} -160 -580 0 0 {name=p4 lab=ib_rx1}
C {devices/opin.sym} -160 -540 0 0 {name=p5 lab=ib_rx2}
C {devices/opin.sym} -160 -500 0 0 {name=p6 lab=ib_cv0}
C {devices/opin.sym} -160 -460 0 0 {name=p7 lab=ib_cv1}
C {devices/opin.sym} -160 -420 0 0 {name=p8 lab=ib_cv2}
C {devices/opin.sym} -160 -380 0 0 {name=p9 lab=ib_cv3}
C {devices/opin.sym} -160 -340 0 0 {name=p10 lab=ib_cv4}
C {devices/opin.sym} -160 -300 0 0 {name=p11 lab=ib_cv5}
C {devices/iopin.sym} -300 -220 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1
W=40
L=4
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=vss}
T {reference diode, five units for 50 uA} -20 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2
W=15.7
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l6 lab=sink}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l8 lab=vss}
T {0.39 of m1, 20 uA into the pmos diode} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M3
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l9 lab=pmos_gate}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l12 lab=pmos_gate}
T {lvt diode leaves headroom for m2 and its switch} 380 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=M4
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l13 lab=pmos_gate}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l16 lab=ib_rx0}
T {1:1 copy, 12 um2 keeps the wake within budget} 780 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M13
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l18 lab=ib_rx0}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l20 lab=vss}
T {output clamp, lvt pmos leaks when hot} 780 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=M5
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l21 lab=pmos_gate}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l24 lab=ib_rx1}
T {1:1 copy, 12 um2 keeps the wake within budget} 1180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M14
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l25 lab=pd}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l26 lab=ib_rx1}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l28 lab=vss}
T {output clamp, lvt pmos leaks when hot} 1180 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -500 0 0 {name=M6
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l29 lab=pmos_gate}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l32 lab=ib_rx2}
T {1:1 copy, 12 um2 keeps the wake within budget} 1580 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M15
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l33 lab=pd}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l34 lab=ib_rx2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l36 lab=vss}
T {output clamp, lvt pmos leaks when hot} 1580 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=M7
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l37 lab=pmos_gate}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l40 lab=ib_cv0}
T {1:1 copy, 12 um2 keeps the wake within budget} 1980 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M16
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l42 lab=ib_cv0}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l44 lab=vss}
T {output clamp, lvt pmos leaks when hot} 1980 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=M8
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l45 lab=pmos_gate}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l48 lab=ib_cv1}
T {1:1 copy, 12 um2 keeps the wake within budget} 2380 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M17
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l50 lab=ib_cv1}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l52 lab=vss}
T {output clamp, lvt pmos leaks when hot} 2380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -500 0 0 {name=M9
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l53 lab=pmos_gate}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l56 lab=ib_cv2}
T {1:1 copy, 12 um2 keeps the wake within budget} 2780 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M18
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l57 lab=pd}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l58 lab=ib_cv2}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l60 lab=vss}
T {output clamp, lvt pmos leaks when hot} 2780 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -500 0 0 {name=M10
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l61 lab=pmos_gate}
C {devices/lab_pin.sym} 3220 -530 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=l64 lab=ib_cv3}
T {1:1 copy, 12 um2 keeps the wake within budget} 3180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=M19
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l65 lab=pd}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l66 lab=ib_cv3}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l68 lab=vss}
T {output clamp, lvt pmos leaks when hot} 3180 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -500 0 0 {name=M11
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l69 lab=pmos_gate}
C {devices/lab_pin.sym} 3620 -530 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 3620 -500 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=l72 lab=ib_cv4}
T {1:1 copy, 12 um2 keeps the wake within budget} 3580 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M20
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l73 lab=pd}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l74 lab=ib_cv4}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l76 lab=vss}
T {output clamp, lvt pmos leaks when hot} 3580 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -500 0 0 {name=M12
W=6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3980 -500 0 0 {name=l77 lab=pmos_gate}
C {devices/lab_pin.sym} 4020 -530 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 4020 -500 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 4020 -470 0 1 {name=l80 lab=ib_cv5}
T {1:1 copy, 12 um2 keeps the wake within budget} 3980 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -200 0 0 {name=M21
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l81 lab=pd}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l82 lab=ib_cv5}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l84 lab=vss}
T {output clamp, lvt pmos leaks when hot} 3980 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=M22
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l85 lab=pd_b}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l88 lab=pmos_gate}
T {pulls the ten pmos gates to vdd} 380 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=M23
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l89 lab=pd}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l92 lab=pd_b}
T {pd inverter} 780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M24
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 100 0 0 {name=l93 lab=pd}
C {devices/lab_pin.sym} 820 70 0 1 {name=l94 lab=pd_b}
C {devices/lab_pin.sym} 820 100 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 820 130 0 1 {name=l96 lab=vss}
T {pd inverter} 780 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M25
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 400 0 0 {name=l97 lab=pd_b}
C {devices/lab_pin.sym} 20 370 0 1 {name=l98 lab=pmos_gate}
C {devices/lab_pin.sym} 20 400 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 430 0 1 {name=l100 lab=sink}
T {drain switch, m2 gate stays biased in pd} -20 445 0 0 0.2 0.2 {}
