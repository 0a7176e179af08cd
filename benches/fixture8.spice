* whole-circuit fixture of the PAM-8 variant: supplies, reference, pins, power-down and
* segment loads; the data sources vsrc_* come from the stimulus include of each bench

.param l_msb=849 l_mid=428 l_lsb=223 ripple=0.1 vrev=2.0 pd_on=0 pd_fall=1n

* supplies through their source resistance, ripple on vdrv
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvdrv_dc vdrv_dc 0 {vdrv}
vvdrv vdrv_src vdrv_dc sin(0 {ripple/2} 125meg)
rvdrv vdrv_src vdrv 0.2

* reference current with its source impedance, from its own rail so that the
* supply power and the power-down current leave the reference out
vref_rail ref_rail 0 {vdd}
iiref ref_rail iref 50u
riref ref_rail iref 1meg
ciref ref_rail iref 1p

* power-down, low unless a bench sets pd_on, falling at pd_fall
vpd pd_src 0 pwl(0 {pd_on*vdd} {pd_fall} {pd_on*vdd} {pd_fall + 100p} 0)
rpd pd_src pd 1k

* 50 ohm data sources
rsrc_msb_p src_msb_p msb_p 50
rsrc_msb_n src_msb_n msb_n 50
rsrc_mid_p src_mid_p mid_p 50
rsrc_mid_n src_mid_n mid_n 50
rsrc_lsb_p src_lsb_p lsb_p 50
rsrc_lsb_n src_lsb_n lsb_n 50

* segments: 0.2 fF/um of length plus the 30 fF bump, to the reverse bias
vrev rev 0 {vrev}
cseg_a_msb seg_a_msb rev {0.2f*l_msb + 30f}
cseg_a_mid seg_a_mid rev {0.2f*l_mid + 30f}
cseg_a_lsb seg_a_lsb rev {0.2f*l_lsb + 30f}
cseg_b_msb seg_b_msb rev {0.2f*l_msb + 30f}
cseg_b_mid seg_b_mid rev {0.2f*l_mid + 30f}
cseg_b_lsb seg_b_lsb rev {0.2f*l_lsb + 30f}

xdut msb_p msb_n mid_p mid_n lsb_p lsb_n seg_a_msb seg_a_mid seg_a_lsb seg_b_msb seg_b_mid seg_b_lsb
+ iref pd vdd vdrv 0 bedpam8
