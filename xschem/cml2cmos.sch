v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M1
W=6.4
L=0.3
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
C {devices/lab_pin.sym} 280 600 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 570 0 0 {name=l2 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 320 630 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {6.4/0.3, 2.4 mV offset sigma at a small load on the receiver} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M2
W=6.4
L=0.3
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
C {devices/lab_pin.sym} 680 600 0 0 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 570 0 0 {name=l6 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 720 630 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to m1} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 300 0 0 {name=M3
W=4.0
L=0.35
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
C {devices/lab_pin.sym} 260 300 0 0 {name=l9 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 300 330 0 0 {name=l10 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 300 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt so the pair stays saturated at ss_cold, wide for the fs low-supply hot crossing} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=M4
W=4.0
L=0.35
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
C {devices/lab_pin.sym} 700 300 0 0 {name=l13 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 740 330 0 0 {name=l14 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 740 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {matched to m3, diode node near the trip point at tt} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 850 0 0 {name=M5
W=45.28
L=0.7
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
C {devices/lab_pin.sym} 480 850 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 820 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 880 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 850 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail 0.16 mA at 8x the 20 uA bias, l 0.7 for mirror matching} 560 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 850 0 0 {name=M6
W=5.66
L=0.7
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
C {devices/lab_pin.sym} 80 850 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 820 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 880 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 850 0 0 {name=l24 sig_type=std_logic lab=vss}
T {bias diode, one finger of the tail} 160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 850 0 0 {name=M7
W=0.5
L=0.15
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
C {devices/lab_pin.sym} -220 850 0 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -180 820 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -180 880 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 850 0 0 {name=l28 sig_type=std_logic lab=vss}
T {parks the tail gate in power-down} -140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=M8
W=12
L=0.35
nf=4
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
C {devices/lab_pin.sym} 1080 300 0 0 {name=l29 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l30 sig_type=std_logic lab=fbout}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {lvt, 0.26 mA crowbar at tt} 1160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 600 0 0 {name=M9
W=5
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l33 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l34 sig_type=std_logic lab=fbout}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l35 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {5/0.3: twice the area for matching, same strength as 2.5/0.15} 1160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=M10
W=8
L=0.15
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
C {devices/lab_pin.sym} 1080 850 0 0 {name=l37 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l38 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1120 880 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 850 0 0 {name=l40 sig_type=std_logic lab=vss}
T {crowbar cut in power-down, wide so the trip point barely moves} 1160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M11
W=0.5
L=0.15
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
C {devices/lab_pin.sym} 1380 300 0 0 {name=l41 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l42 sig_type=std_logic lab=fbout}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {holds fbout high in power-down so out is low} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 300 0 0 {name=M12
W=16
L=0.35
nf=4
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
C {devices/lab_pin.sym} 1680 300 0 0 {name=l45 sig_type=std_logic lab=fbout}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l47 sig_type=std_logic lab=out_head}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {ratio with m13 trimmed for equal rise and fall, well on vdd} 1760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M13
W=8.8
L=0.3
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
C {devices/lab_pin.sym} 1680 600 0 0 {name=l49 sig_type=std_logic lab=fbout}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {8.8/0.3: twice the area of 4.4/0.15 for matching} 1760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=M14
W=1
L=0.15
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
C {devices/lab_pin.sym} -220 300 0 0 {name=l53 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -180 330 0 0 {name=l54 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -180 270 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {power-down inverter} -140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=M15
W=0.5
L=0.15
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
C {devices/lab_pin.sym} -220 600 0 0 {name=l57 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -180 570 0 0 {name=l58 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -180 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {power-down inverter} -140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 480 0 0 {name=R1
W=1.41
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l61 sig_type=std_logic lab=fbout}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l62 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l63 sig_type=std_logic lab=vss}
T {about 4 kohm, loop margin above 70 degrees} 1440 520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 140 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 180 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -600 220 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -600 260 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -600 300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 340 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M16
L=0.15
W=16
nf=4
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
C {devices/lab_pin.sym} 1680 100 0 0 {name=l90 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l91 sig_type=std_logic lab=out_head}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {header off in power-down, m12 leaks 3 uA at ff_hot} 1760 140 0 0 0.2 0.2 {}
T {wiring estimates, net by net from the extraction of layout/core.tcl at commit 44fc357 (make wires), rounded} -940 820 0 0 0.2 0.2 {}
C {devices/capa.sym} -900 900 0 0 {name=cw_sum m=1 value=12f}
C {devices/lab_pin.sym} -900 870 0 0 {name=lw_sum_top lab=sum}
C {devices/lab_pin.sym} -900 930 0 0 {name=lw_sum_bottom lab=vss}
C {devices/capa.sym} -780 900 0 0 {name=cw_fbout m=1 value=17f}
C {devices/lab_pin.sym} -780 870 0 0 {name=lw_fbout_top lab=fbout}
C {devices/lab_pin.sym} -780 930 0 0 {name=lw_fbout_bottom lab=vss}
C {devices/capa.sym} -660 900 0 0 {name=cw_diode m=1 value=5.5f}
C {devices/lab_pin.sym} -660 870 0 0 {name=lw_diode_top lab=diode}
C {devices/lab_pin.sym} -660 930 0 0 {name=lw_diode_bottom lab=vss}
C {devices/capa.sym} -540 900 0 0 {name=cw_tail m=1 value=9f}
C {devices/lab_pin.sym} -540 870 0 0 {name=lw_tail_top lab=tail}
C {devices/lab_pin.sym} -540 930 0 0 {name=lw_tail_bottom lab=vss}
C {devices/capa.sym} -420 900 0 0 {name=cw_out_head m=1 value=6f}
C {devices/lab_pin.sym} -420 870 0 0 {name=lw_out_head_top lab=out_head}
C {devices/lab_pin.sym} -420 930 0 0 {name=lw_out_head_bottom lab=vss}
C {devices/capa.sym} -300 900 0 0 {name=cw_pdb m=1 value=5f}
C {devices/lab_pin.sym} -300 870 0 0 {name=lw_pdb_top lab=pdb}
C {devices/lab_pin.sym} -300 930 0 0 {name=lw_pdb_bottom lab=vss}
C {devices/capa.sym} -180 900 0 0 {name=cw_foot m=1 value=3f}
C {devices/lab_pin.sym} -180 870 0 0 {name=lw_foot_top lab=foot}
C {devices/lab_pin.sym} -180 930 0 0 {name=lw_foot_bottom lab=vss}
