* bedpam8: three receivers, the bias and the six-lane core of the PAM-8 variant,
* with the wire loads of the PAM-4 top level
* cw* at 0.15 fF/um of estimated route, 0.2 fF/um on the wide segment outputs

.subckt bedpam8 msb_p msb_n mid_p mid_n lsb_p lsb_n
+ seg_a_msb seg_a_mid seg_a_lsb seg_b_msb seg_b_mid seg_b_lsb iref pd vdd vdrv vss

xrx_msb msb_p msb_n rx_msb_p rx_msb_n ib_rx0 vdd vss cml_rx
xrx_mid mid_p mid_n rx_mid_p rx_mid_n ib_rx1 vdd vss cml_rx
xrx_lsb lsb_p lsb_n rx_lsb_p rx_lsb_n ib_rx2 vdd vss cml_rx
xbias iref pd ib_rx0 ib_rx1 ib_rx2 ib_cv0 ib_cv1 ib_cv2 ib_cv3 ib_cv4 ib_cv5 vdd vss bias8
xcore rx_msb_p rx_msb_n rx_mid_p rx_mid_n rx_lsb_p rx_lsb_n
+ ib_cv0 ib_cv1 ib_cv2 ib_cv3 ib_cv4 ib_cv5 pd
+ seg_a_msb seg_a_mid seg_a_lsb seg_b_msb seg_b_mid seg_b_lsb vdd vdrv vss core8

* pads to receivers, 50 um
cw_msb_p msb_p vss 7.5f
cw_msb_n msb_n vss 7.5f
cw_mid_p mid_p vss 7.5f
cw_mid_n mid_n vss 7.5f
cw_lsb_p lsb_p vss 7.5f
cw_lsb_n lsb_n vss 7.5f

* receiver trunks to the core's input edge, 60 um as in bedpam, equal for the three bits; the
* receivers abut that edge because every femtofarad here costs receiver bandwidth
cw_rx_msb_p rx_msb_p vss 9f
cw_rx_msb_n rx_msb_n vss 9f
cw_rx_mid_p rx_mid_p vss 9f
cw_rx_mid_n rx_mid_n vss 9f
cw_rx_lsb_p rx_lsb_p vss 9f
cw_rx_lsb_n rx_lsb_n vss 9f

* bias lines, 200 um
cw_ib_rx0 ib_rx0 vss 30f
cw_ib_rx1 ib_rx1 vss 30f
cw_ib_rx2 ib_rx2 vss 30f
cw_ib_cv0 ib_cv0 vss 30f
cw_ib_cv1 ib_cv1 vss 30f
cw_ib_cv2 ib_cv2 vss 30f
cw_ib_cv3 ib_cv3 vss 30f
cw_ib_cv4 ib_cv4 vss 30f
cw_ib_cv5 ib_cv5 vss 30f
cw_pd pd vss 30f

* segment outputs to the bumps, 150 um of wide metal
cw_a_msb seg_a_msb vss 30f
cw_a_mid seg_a_mid vss 30f
cw_a_lsb seg_a_lsb vss 30f
cw_b_msb seg_b_msb vss 30f
cw_b_mid seg_b_mid vss 30f
cw_b_lsb seg_b_lsb vss 30f
.ends bedpam8
