bedpam lanes: the core alone, driven as by the receivers and loaded by the segments
.include $ROOT/build/stim/lanes.inc

.param l_msb=988 l_lsb=512 vrev=2.0

* supplies through their source resistance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvdrv vdrv_dc 0 {vdrv}
rvdrv vdrv_dc vdrv 0.2

* receiver outputs: common mode vdd - 0.5 V behind the receiver's 1 kohm load and its trunk
vcm rx_cm 0 {vdd - 0.5}
rsrc_msb_p src_msb_p rx_msb_p 1k
rsrc_msb_n src_msb_n rx_msb_n 1k
rsrc_lsb_p src_lsb_p rx_lsb_p 1k
rsrc_lsb_n src_lsb_n rx_lsb_n 1k
cw_rx_msb_p rx_msb_p 0 22.5f
cw_rx_msb_n rx_msb_n 0 22.5f
cw_rx_lsb_p rx_lsb_p 0 22.5f
cw_rx_lsb_n rx_lsb_n 0 22.5f

* bias currents as the bias cell sources them
iib0 vdd ib_cv0 20u
iib1 vdd ib_cv1 20u
iib2 vdd ib_cv2 20u
iib3 vdd ib_cv3 20u

* power-down held low through its driver's resistance
vpd pd_src 0 0
rpd pd_src pd 1k

* segments: 0.2 fF/um of length plus the 30 fF bump, to the reverse bias
vrev rev 0 {vrev}
cseg_a_msb seg_a_msb rev {0.2f*l_msb + 30f}
cseg_a_lsb seg_a_lsb rev {0.2f*l_lsb + 30f}
cseg_b_msb seg_b_msb rev {0.2f*l_msb + 30f}
cseg_b_lsb seg_b_lsb rev {0.2f*l_lsb + 30f}

xdut rx_msb_p rx_msb_n rx_lsb_p rx_lsb_n ib_cv0 ib_cv1 ib_cv2 ib_cv3 pd
+ seg_a_msb seg_a_lsb seg_b_msb seg_b_lsb vdd vdrv 0 core

.save v(seg_a_msb) v(seg_a_lsb) v(seg_b_msb) v(seg_b_lsb) v(vdrv_dc)
.tran 2p 12n

.control
run
write lanes.raw
.endc
.end
