bedpam pd: idle current in power-down, then the wake-up after pd falls
.include $ROOT/spice/bedpam.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/stim/wake.inc
.param pd_on=1 pd_fall=20n

.save v(seg_a_msb) v(seg_a_lsb) v(seg_b_msb) v(seg_b_lsb) v(vdrv) v(vdrv_dc) v(pd)
.save i(vvdd) i(vvdrv)
.tran 2p 90n

.control
run
write pd.raw
.endc
.end
