bedpam rate32: PRBS7 PAM-4 at 3.2 GBd through the whole circuit
.include $ROOT/spice/bedpam.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/prbs7_3g2.inc

.save v(seg_a_msb) v(seg_a_lsb) v(seg_b_msb) v(seg_b_lsb) v(vdrv) v(vdrv_dc)
.save v(msb_p) v(msb_n) v(lsb_p) v(lsb_n) v(vdd_src) v(vdrv_src) i(vvdd) i(vvdrv)
.tran 2p 45.7n

.control
run
write rate32.raw
.endc
.end
