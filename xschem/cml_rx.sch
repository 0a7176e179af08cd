v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -160 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -160 -480 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R1
W=5.73
L=2.25
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=centre_tap}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=vss}
T {50 ohm termination, four 200 ohm strips} -20 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -420 0 0 {name=R2
W=5.73
L=2.25
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l5 sig_type=std_logic lab=centre_tap}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 sig_type=std_logic lab=vss}
T {50 ohm termination, four 200 ohm strips} -20 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -240 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l7 sig_type=std_logic lab=centre_tap}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.8 pF centre tap decoupling} -20 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -600 0 0 {name=R3
W=5.7
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l11 sig_type=std_logic lab=vss}
T {1 kohm, 0.5 V drop at half the tail, 85 um2 for matching} 480 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -600 0 0 {name=R4
W=5.7
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l14 sig_type=std_logic lab=vss}
T {1 kohm, 0.5 V drop at half the tail, 85 um2 for matching} 880 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 0 0 {name=M1
L=0.4
W=48
nf=8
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
C {devices/lab_pin.sym} 480 -420 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l16 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 -390 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l18 sig_type=std_logic lab=vss}
T {48/0.4, 19 um2: 1.2 mV offset sigma, at 0.5 GHz less bandwidth than 24/0.2} 480 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -420 0 0 {name=M2
L=0.4
W=48
nf=8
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
C {devices/lab_pin.sym} 880 -420 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l20 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 -390 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l22 sig_type=std_logic lab=vss}
T {48/0.4, 19 um2: 1.2 mV offset sigma, at 0.5 GHz less bandwidth than 24/0.2} 880 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=M3
L=1
W=4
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
C {devices/lab_pin.sym} 480 -240 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l26 sig_type=std_logic lab=vss}
T {diode for the 20 uA bias} 480 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=M4
L=1
W=200
nf=50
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
C {devices/lab_pin.sym} 880 -240 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l30 sig_type=std_logic lab=vss}
T {tail 1 mA at 50x the 20 uA bias} 880 -195 0 0 0.2 0.2 {}
