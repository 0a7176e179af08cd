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
C {devices/opin.sym} -160 -540 0 0 {name=p5 lab=ib_cv0}
C {devices/opin.sym} -160 -500 0 0 {name=p6 lab=ib_cv1}
C {devices/opin.sym} -160 -460 0 0 {name=p7 lab=ib_cv2}
C {devices/opin.sym} -160 -420 0 0 {name=p8 lab=ib_cv3}
C {devices/iopin.sym} -300 -380 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -340 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1
L=4
W=40
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, five units for 50 uA} -20 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2
L=4
W=15.7
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l6 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.39 of m1, centres the six outputs on 20 uA} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M3
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l9 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l10 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt diode leaves headroom for m2 and its switch} 380 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=M4
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l13 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l14 sig_type=std_logic lab=ib_rx0}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1:1 copy, 12 um2 for a fast wake} 780 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=M5
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l17 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l18 sig_type=std_logic lab=ib_rx1}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {1:1 copy, 12 um2 for a fast wake} 1180 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -500 0 0 {name=M6
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l21 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l22 sig_type=std_logic lab=ib_cv0}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {1:1 copy, 12 um2 for a fast wake} 1580 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=M7
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l25 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 2020 -470 0 0 {name=l26 sig_type=std_logic lab=ib_cv1}
C {devices/lab_pin.sym} 2020 -530 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -500 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1:1 copy, 12 um2 for a fast wake} 1980 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=M8
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l29 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l30 sig_type=std_logic lab=ib_cv2}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {1:1 copy, 12 um2 for a fast wake} 2380 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -500 0 0 {name=M9
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l33 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=l34 sig_type=std_logic lab=ib_cv3}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -500 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {1:1 copy, 12 um2 for a fast wake} 2780 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M14
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l37 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l38 sig_type=std_logic lab=ib_rx0}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output clamp, lvt pmos leaks when hot} 780 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M15
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l41 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l42 sig_type=std_logic lab=ib_rx1}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {output clamp, lvt pmos leaks when hot} 1180 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M16
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l45 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l46 sig_type=std_logic lab=ib_cv0}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {output clamp, lvt pmos leaks when hot} 1580 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M17
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l49 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l50 sig_type=std_logic lab=ib_cv1}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {output clamp, lvt pmos leaks when hot} 1980 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M18
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l53 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l54 sig_type=std_logic lab=ib_cv2}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {output clamp, lvt pmos leaks when hot} 2380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M19
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l57 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l58 sig_type=std_logic lab=ib_cv3}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {output clamp, lvt pmos leaks when hot} 2780 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=M11
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l65 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l66 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {pulls pmos gates to vdd} 380 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l69 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l70 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {pd inverter} 780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M13
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 100 0 0 {name=l73 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 70 0 0 {name=l74 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 820 130 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {pd inverter} 780 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M20
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l90 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l91 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l92 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 20 400 0 0 {name=l93 sig_type=std_logic lab=vss}
T {drain switch, m2 gate stays biased in pd} -20 445 0 0 0.2 0.2 {}
