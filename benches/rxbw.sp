bedpam rxbw: receiver bandwidth from the 50 ohm sources, loaded by the core
.include $ROOT/spice/bedpam.spice
.include $ROOT/benches/fixture.spice

vsrc_msb_p src_msb_p 0 dc 1.2 ac 0.5
vsrc_msb_n src_msb_n 0 dc 1.2 ac -0.5
vsrc_lsb_p src_lsb_p 0 dc 1.2 ac 0.5
vsrc_lsb_n src_lsb_n 0 dc 1.2 ac -0.5

.control
op
ac dec 40 1e7 3e10

* -3 dB of each receiver's differential output against its low-frequency gain
let msb = abs(v(xdut.rx_msb_p) - v(xdut.rx_msb_n))
let lsb = abs(v(xdut.rx_lsb_p) - v(xdut.rx_lsb_n))
let msb_edge = 0.7071 * msb[0]
let lsb_edge = 0.7071 * lsb[0]
meas ac msb_hz when msb=msb_edge fall=1
meas ac lsb_hz when lsb=lsb_edge fall=1
let gain = msb[0] / abs(v(msb_p)[0] - v(msb_n)[0])
let worst = min(msb_hz, lsb_hz) / 1e9
echo "bandwidth_ghz = $&worst"
echo "gain = $&gain"
.endc
.end
