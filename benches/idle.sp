bedpam idle: no data at the pins with pd low, supply power and where the segments rest
.include $ROOT/spice/bedpam.spice
.include $ROOT/benches/fixture.spice

* both pins of each bit at the common mode, so zero differential
vsrc_msb_p src_msb_p 0 1.2
vsrc_msb_n src_msb_n 0 1.2
vsrc_lsb_p src_lsb_p 0 1.2
vsrc_lsb_n src_lsb_n 0 1.2

.save v(seg_a_msb) v(seg_a_lsb) v(seg_b_msb) v(seg_b_lsb) v(vdrv) v(vdrv_dc)
.save v(vdd_src) v(vdrv_src) i(vvdd) i(vvdrv)
.tran 10p 40n

.control
run
write idle.raw
.endc
.end
