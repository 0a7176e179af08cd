bedpam skew: MSB and LSB switching together, like and opposite edges
.include $ROOT/spice/bedpam.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/skew.inc

.save v(seg_a_msb) v(seg_a_lsb) v(seg_b_msb) v(seg_b_lsb) v(vdrv_dc)
.tran 2p 16n

.control
run
write skew.raw
.endc
.end
