* bedpam: two receivers, the bias and the core, with the wire loads between blocks
* cw* at 0.15 fF/um of estimated route, 0.2 fF/um on the wide segment outputs

.subckt bedpam msb_p msb_n lsb_p lsb_n seg_a_msb seg_a_lsb seg_b_msb seg_b_lsb
+ iref pd vdd vdrv vss

xrx_msb msb_p msb_n rx_msb_p rx_msb_n ib_rx0 vdd vss cml_rx
xrx_lsb lsb_p lsb_n rx_lsb_p rx_lsb_n ib_rx1 vdd vss cml_rx
xbias iref pd ib_rx0 ib_rx1 ib_cv0 ib_cv1 ib_cv2 ib_cv3 vdd vss bias
xcore rx_msb_p rx_msb_n rx_lsb_p rx_lsb_n ib_cv0 ib_cv1 ib_cv2 ib_cv3 pd
+ seg_a_msb seg_a_lsb seg_b_msb seg_b_lsb vdd vdrv vss core

* pads to receivers, 50 um
cw_msb_p msb_p vss 7.5f
cw_msb_n msb_n vss 7.5f
cw_lsb_p lsb_p vss 7.5f
cw_lsb_n lsb_n vss 7.5f

* receiver outputs to the core's trunk pins, 20 um, equal for both bits; the receivers abut the
* core under their own bit because every femtofarad here costs receiver bandwidth
cw_rx_msb_p rx_msb_p vss 3f
cw_rx_msb_n rx_msb_n vss 3f
cw_rx_lsb_p rx_lsb_p vss 3f
cw_rx_lsb_n rx_lsb_n vss 3f

* bias lines, 200 um
cw_ib_rx0 ib_rx0 vss 30f
cw_ib_rx1 ib_rx1 vss 30f
cw_ib_cv0 ib_cv0 vss 30f
cw_ib_cv1 ib_cv1 vss 30f
cw_ib_cv2 ib_cv2 vss 30f
cw_ib_cv3 ib_cv3 vss 30f
cw_pd pd vss 30f

* segment outputs to the bumps, 150 um of wide metal
cw_a_msb seg_a_msb vss 30f
cw_a_lsb seg_a_lsb vss 30f
cw_b_msb seg_b_msb vss 30f
cw_b_lsb seg_b_lsb vss 30f
.ends bedpam
