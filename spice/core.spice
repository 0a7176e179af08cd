* core: the four lanes, A-MSB, B-MSB, A-LSB, B-LSB, with the A/B coupling of each bit between its lanes
* the drawn cell is layout/core.tcl

.subckt core rx_msb_p rx_msb_n rx_lsb_p rx_lsb_n ib_cv0 ib_cv1 ib_cv2 ib_cv3 pd
+ seg_a_msb seg_a_lsb seg_b_msb seg_b_lsb vdd vdrv vss

* msb, arm B with its converter inputs swapped for the complement
xconv_a_msb rx_msb_p rx_msb_n cv_a_msb ib_cv0 pd vdd vss cml2cmos
xdrv_a_msb cv_a_msb seg_a_msb s1_a_msb s3_a_msb vdd vdrv vss segdrv_msb
xconv_b_msb rx_msb_n rx_msb_p cv_b_msb ib_cv2 pd vdd vss cml2cmos
xdrv_b_msb cv_b_msb seg_b_msb s1_b_msb s3_b_msb vdd vdrv vss segdrv_msb
xcouple_msb s1_a_msb s1_b_msb s3_a_msb s3_b_msb vdd vdrv vss coupling_msb

* lsb
xconv_a_lsb rx_lsb_p rx_lsb_n cv_a_lsb ib_cv1 pd vdd vss cml2cmos
xdrv_a_lsb cv_a_lsb seg_a_lsb s1_a_lsb s3_a_lsb vdd vdrv vss segdrv_lsb
xconv_b_lsb rx_lsb_n rx_lsb_p cv_b_lsb ib_cv3 pd vdd vss cml2cmos
xdrv_b_lsb cv_b_lsb seg_b_lsb s1_b_lsb s3_b_lsb vdd vdrv vss segdrv_lsb
xcouple_lsb s1_a_lsb s1_b_lsb s3_a_lsb s3_b_lsb vdd vdrv vss coupling_lsb

* wiring of the core's own nets for the schematic view, net by net from the extraction of
* layout/core.tcl at commit 44fc357 (every capacitor on the net, make wires, rounded); the extraction replaces
* them in sign-off runs, and the LVS reference leaves them out
cw_cv_a_msb cv_a_msb vss 17f
cw_cv_b_msb cv_b_msb vss 17f
cw_cv_a_lsb cv_a_lsb vss 17f
cw_cv_b_lsb cv_b_lsb vss 17f
cw_s1_a_msb s1_a_msb vss 20f
cw_s1_b_msb s1_b_msb vss 20f
cw_s1_a_lsb s1_a_lsb vss 17f
cw_s1_b_lsb s1_b_lsb vss 17f
cw_s3_a_msb s3_a_msb vss 80f
cw_s3_b_msb s3_b_msb vss 80f
cw_s3_a_lsb s3_a_lsb vss 59f
cw_s3_b_lsb s3_b_lsb vss 59f
cw_seg_a_msb seg_a_msb vss 40f
cw_seg_b_msb seg_b_msb vss 40f
cw_seg_a_lsb seg_a_lsb vss 28f
cw_seg_b_lsb seg_b_lsb vss 28f
cw_rx_msb_p rx_msb_p vss 14f
cw_rx_msb_n rx_msb_n vss 14f
cw_rx_lsb_p rx_lsb_p vss 14f
cw_rx_lsb_n rx_lsb_n vss 14f
cw_ib_cv0 ib_cv0 vss 13f
cw_ib_cv1 ib_cv1 vss 13f
cw_ib_cv2 ib_cv2 vss 13f
cw_ib_cv3 ib_cv3 vss 13f
cw_pd pd vss 79f
.ends core
