v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} 120 -270 0 0 {name=p2 lab=out}
C {devices/opin.sym} 120 -240 0 0 {name=p3 lab=stage1}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=stage3}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -150 0 0 {name=p6 lab=vdrv}
C {devices/iopin.sym} 40 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -130 0 0 {name=MP1
W=12.8
L=0.18
nf=8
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
C {devices/lab_pin.sym} 280 -130 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 lab=stage1}
T {wide for matching at minimum length: a long stage 1 parts rise and fall at sf, -40 C} 220 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 30 0 0 {name=MN1
W=5.92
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
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 lab=stage1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l8 lab=vss}
T {wide for matching, trip near the converter midpoint} 220 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -130 0 0 {name=MP2
W=17.04
L=0.18
nf=8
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
C {devices/lab_pin.sym} 580 -130 0 0 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l12 lab=stage2}
T {on vdd, well on its source} 520 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 30 0 0 {name=MN2
W=9.2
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
C {devices/lab_pin.sym} 580 30 0 0 {name=l13 lab=stage1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l14 lab=stage2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 lab=vss}
T {fan-out 3.5 into stage 3} 520 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -130 0 0 {name=MP3
W=51.2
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
C {devices/lab_pin.sym} 880 -130 0 0 {name=l17 lab=stage2}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l18 lab=vdrv}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l19 lab=vdrv}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l20 lab=stage3}
T {crossing to vdrv: gate swings to vdd, source and well on vdrv} 820 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 30 0 0 {name=MN3
W=14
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
C {devices/lab_pin.sym} 880 30 0 0 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 920 0 0 1 {name=l22 lab=stage3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=l24 lab=vss}
T {narrow: centres the duty cycle between the vdrv-high and vdrv-low splits} 820 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -130 0 0 {name=MP4
W=90
L=0.18
nf=24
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
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l25 lab=stage3}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l26 lab=vdrv}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l27 lab=vdrv}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l28 lab=out}
T {standard vt once the gate swings to vdrv, sized with mn4 for equal delays} 1120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 30 0 0 {name=MN4
W=31.52
L=0.15
nf=16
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
C {devices/lab_pin.sym} 1180 30 0 0 {name=l29 lab=stage3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l32 lab=vss}
T {edges near 35 ps into the segment at tt} 1120 90 0 0 0.2 0.2 {}
T {wiring estimates, net by net from the extraction of layout/core.tcl at commit 44fc357 (make wires), rounded} -940 820 0 0 0.2 0.2 {}
C {devices/capa.sym} -900 900 0 0 {name=cw_stage2 m=1 value=17f}
C {devices/lab_pin.sym} -900 870 0 0 {name=lw_stage2_top lab=stage2}
C {devices/lab_pin.sym} -900 930 0 0 {name=lw_stage2_bottom lab=vss}
