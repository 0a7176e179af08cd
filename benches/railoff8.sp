bedpam railoff8: supply current of the PAM-8 variant with one rail at 0 V and the other at 1.98 V
.include $ROOT/spice/core8.spice
.include $ROOT/spice/bedpam8.spice

* the live rail sits at the top of the supply range whatever the corner
.param vdd_rail=1.98 vdrv_rail=0 pd_level=1.98 ref_level=1

vvdd vdd_src 0 {vdd_rail}
rvdd vdd_src vdd 0.2
vvdrv vdrv_src 0 {vdrv_rail}
rvdrv vdrv_src vdrv 0.2

* the reference is made on vdd, so it goes with vdd
vref_rail ref_rail 0 {vdd_rail}
iiref ref_rail iref {ref_level*50u}
riref ref_rail iref 1meg
ciref ref_rail iref 1p

vpd pd_src 0 {pd_level}
rpd pd_src pd 1k

* the host keeps its common mode on the pins
vsrc_msb_p src_msb_p 0 1.2
vsrc_msb_n src_msb_n 0 1.2
vsrc_mid_p src_mid_p 0 1.2
vsrc_mid_n src_mid_n 0 1.2
vsrc_lsb_p src_lsb_p 0 1.2
vsrc_lsb_n src_lsb_n 0 1.2
rsrc_msb_p src_msb_p msb_p 50
rsrc_msb_n src_msb_n msb_n 50
rsrc_mid_p src_mid_p mid_p 50
rsrc_mid_n src_mid_n mid_n 50
rsrc_lsb_p src_lsb_p lsb_p 50
rsrc_lsb_n src_lsb_n lsb_n 50

.param l_msb=849 l_mid=428 l_lsb=223 vrev=2.0
vrev rev 0 {vrev}
cseg_a_msb seg_a_msb rev {0.2f*l_msb + 30f}
cseg_a_mid seg_a_mid rev {0.2f*l_mid + 30f}
cseg_a_lsb seg_a_lsb rev {0.2f*l_lsb + 30f}
cseg_b_msb seg_b_msb rev {0.2f*l_msb + 30f}
cseg_b_mid seg_b_mid rev {0.2f*l_mid + 30f}
cseg_b_lsb seg_b_lsb rev {0.2f*l_lsb + 30f}

xdut msb_p msb_n mid_p mid_n lsb_p lsb_n seg_a_msb seg_a_mid seg_a_lsb seg_b_msb seg_b_mid seg_b_lsb
+ iref pd vdd vdrv 0 bedpam8

.save v(vdd_src) v(vdrv_src) i(vvdd) i(vvdrv)
.tran 10p 20n

* vdrv off with pd high, then vdd off with pd following it to 0
.control
run
write railoff_vdrv.raw
alterparam vdd_rail=0
alterparam vdrv_rail=1.98
alterparam pd_level=0
alterparam ref_level=0
reset
run
write railoff_vdd.raw
.endc
.end
