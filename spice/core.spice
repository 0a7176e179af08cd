* core: the four lanes, A-MSB, A-LSB, B-MSB, B-LSB, placed by translation
* the drawn cell is layout/core.tcl; its wiring is taken from the extraction, so this level
* carries no wire-load estimates

.subckt core rx_msb_p rx_msb_n rx_lsb_p rx_lsb_n ib_cv0 ib_cv1 ib_cv2 ib_cv3 pd
+ seg_a_msb seg_a_lsb seg_b_msb seg_b_lsb vdd vdrv vss

* arm A
xconv_a_msb rx_msb_p rx_msb_n cv_a_msb ib_cv0 pd vdd vdrv vss cml2cmos
xdrv_a_msb cv_a_msb seg_a_msb vdd vdrv vss segdrv_msb
xconv_a_lsb rx_lsb_p rx_lsb_n cv_a_lsb ib_cv1 pd vdd vdrv vss cml2cmos
xdrv_a_lsb cv_a_lsb seg_a_lsb vdd vdrv vss segdrv_lsb

* arm B, inputs swapped for the complement
xconv_b_msb rx_msb_n rx_msb_p cv_b_msb ib_cv2 pd vdd vdrv vss cml2cmos
xdrv_b_msb cv_b_msb seg_b_msb vdd vdrv vss segdrv_msb
xconv_b_lsb rx_lsb_n rx_lsb_p cv_b_lsb ib_cv3 pd vdd vdrv vss cml2cmos
xdrv_b_lsb cv_b_lsb seg_b_lsb vdd vdrv vss segdrv_lsb
.ends core
