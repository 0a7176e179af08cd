v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -300 0 0 {name=p1 lab=stage1_a}
C {devices/ipin.sym} 40 -270 0 0 {name=p2 lab=stage1_b}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=stage3_a}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=stage3_b}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -150 0 0 {name=p6 lab=vdrv}
C {devices/iopin.sym} 40 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -130 0 0 {name=MPE1
W=0.8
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
C {devices/lab_pin.sym} 280 -130 0 0 {name=l1 lab=stage1_a}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 lab=enable}
T {nand on vdd: footer off when both arms sit high, with pd high and with vdd off} 220 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -130 0 0 {name=MPE2
W=0.8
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
C {devices/lab_pin.sym} 580 -130 0 0 {name=l5 lab=stage1_b}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l8 lab=enable}
T {small load on stage 1} 520 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 30 0 0 {name=MNE1
W=0.8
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
C {devices/lab_pin.sym} 280 30 0 0 {name=l9 lab=stage1_a}
C {devices/lab_pin.sym} 320 0 0 1 {name=l10 lab=enable}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l12 lab=nand}
T {small load on stage 1} 220 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 30 0 0 {name=MNE2
W=0.8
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
C {devices/lab_pin.sym} 580 30 0 0 {name=l13 lab=stage1_b}
C {devices/lab_pin.sym} 620 0 0 1 {name=l14 lab=nand}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 lab=vss}
T {small load on stage 1} 520 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPN1
W=1.6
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
C {devices/lab_pin.sym} 280 300 0 0 {name=l17 lab=stage1_a}
C {devices/lab_pin.sym} 320 270 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 300 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 1 {name=l20 lab=norm}
T {nor on vdd: high only when both arms sit low} 220 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPN2
W=1.6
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
C {devices/lab_pin.sym} 580 300 0 0 {name=l21 lab=stage1_b}
C {devices/lab_pin.sym} 620 270 0 1 {name=l22 lab=norm}
C {devices/lab_pin.sym} 620 300 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 1 {name=l24 lab=disable}
T {series pair, twice the nmos width} 520 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MNN1
W=0.8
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
C {devices/lab_pin.sym} 280 460 0 0 {name=l25 lab=stage1_a}
C {devices/lab_pin.sym} 320 430 0 1 {name=l26 lab=disable}
C {devices/lab_pin.sym} 320 460 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 490 0 1 {name=l28 lab=vss}
T {small load on stage 1} 220 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=MNN2
W=0.8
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
C {devices/lab_pin.sym} 580 460 0 0 {name=l29 lab=stage1_b}
C {devices/lab_pin.sym} 620 430 0 1 {name=l30 lab=disable}
C {devices/lab_pin.sym} 620 460 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 490 0 1 {name=l32 lab=vss}
T {small load on stage 1} 520 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -130 0 0 {name=MPH
W=256
L=0.15
nf=64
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
C {devices/lab_pin.sym} 1480 -130 0 0 {name=l33 lab=disable}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l34 lab=vdrv}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l35 lab=vdrv}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l36 lab=head}
T {header: cuts the pull-ups when both stage-3 nodes sit low, 2 x mpa so the coupling stays strong} 1420 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -130 0 0 {name=MPA
W=64
L=0.18
nf=16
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
C {devices/lab_pin.sym} 880 -130 0 0 {name=l37 lab=stage3_b}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l38 lab=head}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l39 lab=vdrv}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l40 lab=stage3_a}
T {1.25 x stage 3: more pulls the duty cycle to the a/b average, 1.75 x latches at the splits} 820 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -130 0 0 {name=MPB
W=64
L=0.18
nf=16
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
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l41 lab=stage3_a}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l42 lab=head}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l43 lab=vdrv}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l44 lab=stage3_b}
T {matched to mpa} 1120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 30 0 0 {name=MNA
W=25.28
L=0.15
nf=8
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
C {devices/lab_pin.sym} 880 30 0 0 {name=l45 lab=stage3_b}
C {devices/lab_pin.sym} 920 0 0 1 {name=l46 lab=stage3_a}
C {devices/lab_pin.sym} 920 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l48 lab=foot}
T {1.25 x a balanced stage-3 nmos, wider than the narrowed one} 820 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 30 0 0 {name=MNB
W=25.28
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1180 30 0 0 {name=l49 lab=stage3_a}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l50 lab=stage3_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l52 lab=foot}
T {matched to mna} 1120 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 30 0 0 {name=MNF
W=202
L=0.15
nf=40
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
C {devices/lab_pin.sym} 1480 30 0 0 {name=l53 lab=enable}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l54 lab=foot}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l56 lab=vss}
T {8 x mna: gate only reaches vdd, so a narrow footer weakens the coupling at low vdd} 1420 90 0 0 0.2 0.2 {}
T {wiring estimates, net by net from the extraction of layout/core.tcl at commit 44fc357 (make wires), rounded} -940 820 0 0 0.2 0.2 {}
C {devices/capa.sym} -900 900 0 0 {name=cw_head m=1 value=78f}
C {devices/lab_pin.sym} -900 870 0 0 {name=lw_head_top lab=head}
C {devices/lab_pin.sym} -900 930 0 0 {name=lw_head_bottom lab=vss}
C {devices/capa.sym} -780 900 0 0 {name=cw_foot m=1 value=51f}
C {devices/lab_pin.sym} -780 870 0 0 {name=lw_foot_top lab=foot}
C {devices/lab_pin.sym} -780 930 0 0 {name=lw_foot_bottom lab=vss}
C {devices/capa.sym} -660 900 0 0 {name=cw_disable m=1 value=33f}
C {devices/lab_pin.sym} -660 870 0 0 {name=lw_disable_top lab=disable}
C {devices/lab_pin.sym} -660 930 0 0 {name=lw_disable_bottom lab=vss}
C {devices/capa.sym} -540 900 0 0 {name=cw_enable m=1 value=22f}
C {devices/lab_pin.sym} -540 870 0 0 {name=lw_enable_top lab=enable}
C {devices/lab_pin.sym} -540 930 0 0 {name=lw_enable_bottom lab=vss}
C {devices/capa.sym} -420 900 0 0 {name=cw_nand m=1 value=1f}
C {devices/lab_pin.sym} -420 870 0 0 {name=lw_nand_top lab=nand}
C {devices/lab_pin.sym} -420 930 0 0 {name=lw_nand_bottom lab=vss}
C {devices/capa.sym} -300 900 0 0 {name=cw_norm m=1 value=1f}
C {devices/lab_pin.sym} -300 870 0 0 {name=lw_norm_top lab=norm}
C {devices/lab_pin.sym} -300 930 0 0 {name=lw_norm_bottom lab=vss}
