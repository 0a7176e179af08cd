* core8: the six lanes of the PAM-8 variant, with the A/B coupling of each bit between its lanes
* this core is simulated on the schematic and never drawn, so it carries its own
* converter-to-driver wire estimates (cw_cv_*, 30 um at 0.15 fF/um)

.subckt core8 rx_msb_p rx_msb_n rx_mid_p rx_mid_n rx_lsb_p rx_lsb_n
+ ib_cv0 ib_cv1 ib_cv2 ib_cv3 ib_cv4 ib_cv5 pd
+ seg_a_msb seg_a_mid seg_a_lsb seg_b_msb seg_b_mid seg_b_lsb vdd vdrv vss

* msb, arm B with its converter inputs swapped for the complement
xconv_a_msb rx_msb_p rx_msb_n cv_a_msb ib_cv0 pd vdd vss cml2cmos
xdrv_a_msb cv_a_msb seg_a_msb s1_a_msb s3_a_msb vdd vdrv vss segdrv8_msb
xconv_b_msb rx_msb_n rx_msb_p cv_b_msb ib_cv3 pd vdd vss cml2cmos
xdrv_b_msb cv_b_msb seg_b_msb s1_b_msb s3_b_msb vdd vdrv vss segdrv8_msb
xcouple_msb s1_a_msb s1_b_msb s3_a_msb s3_b_msb vdd vdrv vss coupling8_msb

* mid
xconv_a_mid rx_mid_p rx_mid_n cv_a_mid ib_cv1 pd vdd vss cml2cmos
xdrv_a_mid cv_a_mid seg_a_mid s1_a_mid s3_a_mid vdd vdrv vss segdrv8_mid
xconv_b_mid rx_mid_n rx_mid_p cv_b_mid ib_cv4 pd vdd vss cml2cmos
xdrv_b_mid cv_b_mid seg_b_mid s1_b_mid s3_b_mid vdd vdrv vss segdrv8_mid
xcouple_mid s1_a_mid s1_b_mid s3_a_mid s3_b_mid vdd vdrv vss coupling8_mid

* lsb
xconv_a_lsb rx_lsb_p rx_lsb_n cv_a_lsb ib_cv2 pd vdd vss cml2cmos
xdrv_a_lsb cv_a_lsb seg_a_lsb s1_a_lsb s3_a_lsb vdd vdrv vss segdrv8_lsb
xconv_b_lsb rx_lsb_n rx_lsb_p cv_b_lsb ib_cv5 pd vdd vss cml2cmos
xdrv_b_lsb cv_b_lsb seg_b_lsb s1_b_lsb s3_b_lsb vdd vdrv vss segdrv8_lsb
xcouple_lsb s1_a_lsb s1_b_lsb s3_a_lsb s3_b_lsb vdd vdrv vss coupling8_lsb

* converter to driver
cw_cv_a_msb cv_a_msb vss 4.5f
cw_cv_b_msb cv_b_msb vss 4.5f
cw_cv_a_mid cv_a_mid vss 4.5f
cw_cv_b_mid cv_b_mid vss 4.5f
cw_cv_a_lsb cv_a_lsb vss 4.5f
cw_cv_b_lsb cv_b_lsb vss 4.5f
.ends core8
