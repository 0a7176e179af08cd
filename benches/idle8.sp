bedpam idle8: no data at the pins with pd low, supply power and where the PAM-8 segments rest
.include $ROOT/spice/core8.spice
.include $ROOT/spice/bedpam8.spice
.include $ROOT/benches/fixture8.spice

* both pins of each bit at one level, so zero differential: first the host's common mode, then
* 0 V from a host that is not powered
.param pins=1.2
vsrc_msb_p src_msb_p 0 {pins}
vsrc_msb_n src_msb_n 0 {pins}
vsrc_mid_p src_mid_p 0 {pins}
vsrc_mid_n src_mid_n 0 {pins}
vsrc_lsb_p src_lsb_p 0 {pins}
vsrc_lsb_n src_lsb_n 0 {pins}

.save v(seg_a_msb) v(seg_a_mid) v(seg_a_lsb) v(seg_b_msb) v(seg_b_mid) v(seg_b_lsb) v(vdrv) v(vdrv_dc)
.save v(vdd_src) v(vdrv_src) i(vvdd) i(vvdrv)
.tran 10p 40n

.control
run
write idle.raw
alterparam pins=0
reset
run
write idle_low.raw
.endc
.end
