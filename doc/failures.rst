Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
runs named are schematic simulations with the kit's models.

cml_rx
------

Tail current low
  The receiver tail came out at 0.75 mA instead of 0.8 mA with an L = 0.5 um
  mirror. Cause: channel-length modulation, with the diode at Vds = 0.83 V and
  the tail at 0.35 V. Fix: L = 1 um in the tail mirror.

Skew sigma over budget
  The receiver's delay sigma was 2.8 ps with a W = 16 um pair. Cause: the
  contact-head mismatch of W = 1.41 um load resistors added about 2 mV of
  input-referred offset. Fix: W = 2.85 um loads and a larger pair.

Bandwidth at ss_cold
  A pair length of 0.3 um brought the skew sigma to 1.6 ps but cut the
  bandwidth to 2.68 GHz at ss_cold, and a 0.8 mA tail gave 2.88 GHz there.
  Fix: L = 0.2 um and a 0.96 mA tail, which costs 0.55 mW over the plan.

bias
----

Output current low at ss_cold
  With a standard-threshold PMOS diode, the NMOS feeding it had 0.36 V of Vds
  at ss_cold and the outputs were 7% low. Fix: a low-threshold PMOS diode.

Output current high at ff_hot
  A low-threshold PMOS at L = 1 um gave 13% too much current into a 0.5 V
  load at ff_hot. Cause: its low output resistance. Fix: PMOS L = 3 um and
  NMOS L = 4 um.

Idle current at ff_hot
  With pd high, low-threshold PMOS leakage into the receiver's bias diode was
  mirrored 50 times, for 3.4 uA of idle current. Fix: output clamps to vss
  while pd is high, which bring it to 0.28 uA.

cml2cmos
--------

Feedback inverter starved at ss_cold
  A feedback inverter of standard-threshold devices drew only 9 uA at ss_cold.
  Cause: Vtn + abs(Vtp) is close to 1.62 V when cold. Fix: low-threshold
  devices in both inverters.

Power-down switch in the bias path
  A series NMOS switch in the ibias path could not pass 20 uA at ss_cold
  (Vgs about 0.79 V), so the tail came out at 226 uA. Fix: a pull-down on
  ibias in place of the series switch.

Output short of the rails
  A 1.2 kohm feedback resistor loaded the weak inverter down to a gain of
  about 1, so out did not reach the rails. Fix: about 4 kohm and a stronger
  inverter.

Mirror path slow
  A 16/0.35 um mirror made the mirror path 63 ps slower in rise than in fall.
  Fix: 8/0.35 um.

Restoring inverter off its trip point
  A restoring inverter that was not a scaled copy of the feedback inverter
  gave 40 to 80 ps of rise-versus-fall delay difference and an incomplete low
  level at ff_hot. Fix: a 0.7 times copy with a trimmed ratio.
