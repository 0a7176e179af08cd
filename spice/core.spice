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

* wiring estimates for the schematic view, until the redrawn core is extracted
cw_cv_a_msb cv_a_msb vss 4.5f
cw_cv_b_msb cv_b_msb vss 4.5f
cw_cv_a_lsb cv_a_lsb vss 4.5f
cw_cv_b_lsb cv_b_lsb vss 4.5f
.ends core
