bedpam pd8: idle current in power-down, then the wake-up after pd falls, on the PAM-8 circuit
.include $ROOT/spice/core8.spice
.include $ROOT/spice/bedpam8.spice
.include $ROOT/benches/fixture8.spice
.include $ROOT/build/stim/wake8.inc
.param pd_on=1 pd_fall=20n

.save v(seg_a_msb) v(seg_a_mid) v(seg_a_lsb) v(seg_b_msb) v(seg_b_mid) v(seg_b_lsb) v(vdrv) v(vdrv_dc) v(pd)
.save i(vvdd) i(vvdrv)
.tran 2p 90n

.control
run
write pd8.raw
.endc
.end
