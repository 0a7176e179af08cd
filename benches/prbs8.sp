bedpam prbs8: PRBS7 PAM-8 at 2.5 GBd through the whole PAM-8 circuit
.include $ROOT/spice/core8.spice
.include $ROOT/spice/bedpam8.spice
.include $ROOT/benches/fixture8.spice
.include $ROOT/build/stim/prbs8_2g5.inc

.save v(seg_a_msb) v(seg_a_mid) v(seg_a_lsb) v(seg_b_msb) v(seg_b_mid) v(seg_b_lsb) v(vdrv) v(vdrv_dc)
.save v(msb_p) v(msb_n) v(mid_p) v(mid_n) v(lsb_p) v(lsb_n) v(vdd_src) v(vdrv_src) i(vvdd) i(vvdrv)
.tran 2p 57.5n

.control
run
write prbs8.raw
.endc
.end
