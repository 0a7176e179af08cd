bedpam ripple: clock pattern on both bits, with and without the vdrv ripple
.include $ROOT/spice/bedpam.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/clock.inc

.save v(seg_a_msb) v(seg_a_lsb) v(seg_b_msb) v(seg_b_lsb) v(vdrv_dc)
.tran 2p 22.5n

.control
run
write ripple_on.raw
alterparam ripple=0
reset
run
write ripple_off.raw
.endc
.end
