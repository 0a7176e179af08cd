Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
figures come from simulations with the kit's models: the block's own bench
driven and loaded as in the lane where the entry sits under a block, and the
whole-circuit bench it names under Whole circuit. They are from the schematic
netlists unless the entry names the extracted core (Magic's capacitance-only
extraction of layout/core.tcl, parallel fingers merged). Entries under Model
compare the Verilog-A model with the transistors, on the bench they name.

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

Output current high after the mirror shrink
  A W/L = 6/1.5 um PMOS mirror gave 7% too much current at ff_hot once the
  NMOS branch ran at its true ratio. Fix: L = 2 um, and the NMOS branch at
  W = 15.7 um to centre the outputs on 20 uA.

Start-up kick dropped
  A MIM capacitor driven by a delayed copy of pd, meant to pull the PMOS
  mirror gates down after pd falls, saved at most 10 ns, depended on the
  corner and overshot at tt and ff_hot. It was removed.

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

Rise-versus-fall delay over the corners
  The converter's rise delay exceeded its fall delay by 14, 22 and -9 ps at
  tt, ss_cold and ff_hot in the whole circuit, against an 8 ps budget, and
  the skew bench sees this difference whenever the MSB rises while the LSB
  falls. Cause: with the pair fully switched, the mirror's diode side is
  turned on by the tail current but turned off only by its own falling
  current, so the mirror path is 19 to 37 ps slower than the direct path, by
  an amount that moves with vdd. Four attempts are recorded. The first pass
  centred the difference at tt with the restoring inverter's ratio. The
  second tried lower feedback resistance, current-source feedback stages,
  bleed currents and longer devices, and the spread between ss_cold and
  ff_hot stayed at 23 to 32 ps. The third replaced the mirror by a
  resistive-feedback inverter on each drain, which held the difference within
  6 ps, but its delay sigma rose to 7.5 ps because the load current's error
  against the tail moves the single-ended output. It was not adopted. The
  fourth found that more tail current widens the corner spread (8 ps at
  0.16 mA, 24 ps at 0.32 mA). Fix: the tail at 0.16 mA with the pair and
  mirror scaled down, and a standard-threshold NMOS in the restoring
  inverter, which slows more when cold than the low-threshold PMOS and so
  cancels the corner drift. The systematic skew is now 4.9, 3.7 and 1.6 ps
  at tt, ss_cold and ff_hot (skew bench without mismatch).

Mirror output near triode at a crossing
  The dcop bench, run once at the crossings, gave 36 mV of saturation margin
  on the mirror's output device at fs, resistors low, 1.62 V and 100 C,
  against 50 mV. Cause: the fast PMOS raises the feedback inverter's trip
  point, so node sum sits close to vdd. Fix: the mirror at W = 4.0 um in
  place of 3.2 um, which lowers its saturation voltage. The worst crossing is
  now 84 mV, and the systematic skew stays within 6 ps at the three corners.

Latching output dropped
  Two half-pairs, each with its mirror on one side, and a cross-coupled
  output latch gave 16, 24 and 9 ps of rise-versus-fall difference, because
  the latch added its own corner-dependent asymmetry. It was dropped.

segdrv_msb, segdrv_lsb
----------------------

Slow final stage
  The first sizing (final stage 24/60 um) gave 66 ps of final-stage delay and
  260 ps in all at tt. Cause: with PMOS at L = 0.18 um, fan-out 3 stages are
  slow in this kit. Fix: larger third and fourth stages.

MSB ahead of LSB at ss_cold
  The MSB-minus-LSB delay was -13 ps at ss_cold. Cause: the LSB's narrow
  fingers fall in weaker width bins, and the 30 fF route does not scale with
  the 0.58 widths. Fix: fewer, wider LSB fingers and a two-finger MSB first
  stage, which bring it within 3.4 ps.

Rise-versus-fall drift
  Balancing each stage alone let the rise-versus-fall difference drift by
  about 20 ps from tt to ss_cold, because the PMOS-to-NMOS current ratio
  moves from 3.4 to 5.0. Fix: widths fitted at tt, ss_cold and ff_hot
  together.

Data-dependent delay
  A small first stage gave 9.3 ps of data-dependent delay at ss_cold and
  2.7 ps of LSB rise sigma. Fix: first stage 1.4 times larger (2.1/4.6 um).

Final PMOS leakage with split supplies
  The final PMOS at L = 0.15 um leaked 4.2 uA/um at ff_hot with vdd 0.36 V
  below vdrv, about 1.6 mA for all four drivers. Fix: every PMOS at
  L = 0.18 um, which leaks 0.09 uA/um there.

Whole circuit
-------------

Power-down wake-up
  After pd fell, the lanes were still stuck 110 ns later at tt (pd bench).
  Cause: power-down pulled the 10 pF of PMOS mirror gates in the bias cell to
  vdd, and only 20 uA pulled them back. A first fix, a pass switch on the
  NMOS mirror gate line, left that line settling in subthreshold, so the wake
  still took 68 ns at ss_cold with a smaller mirror. Fix: the NMOS mirror gate
  stays on iref, a switch in its drain cuts the branch instead, and the PMOS
  mirror shrinks from W/L = 60/3 to 6/2 um (84 um2 of gate in all). The wake
  is now 36 to 41 ns over the three corners (pd bench).

Idle current at ff_hot
  With pd high the whole circuit drew 13.2 uA at ff_hot against 10 uA.
  Cause: each converter's low-threshold output PMOS leaked about 3.1 uA into
  the NMOS holding out low. Fix: a PMOS header on the output PMOS, off in
  power-down, which brings the whole circuit to 0.9 uA there.

Skew after the header
  The header slowed the converter's rising output, and the systematic skew
  rose to 20 ps at tt, which with the mismatch spread would pass 30 ps. A
  trim of the output NMOS alone could not hold tt and ff_hot together,
  because the like edges also carried a 5 ps MSB-late offset. Cause of the
  offset: the MSB converter drives the larger first stage of segdrv_msb.
  Fix: a dummy gate on the input of segdrv_lsb, which brings the like-edge
  offset within 1.6 ps, and the output NMOS at W = 1.75 um, which splits the
  remaining rise-versus-fall spread evenly (systematic skew 15.0, 14.0 and
  12.2 ps at tt, ss_cold and ff_hot, skew bench without mismatch). With
  mismatch the row still read 35.9 ps at tt, so the converter was redesigned
  again (the fourth attempt above), which replaced this trim.

Skew with split supplies
  With vdd and vdrv at opposite ends of their range, the skew bench without
  mismatch read 16 to 46 ps on the first cut, against 30 ps, and 69 ps at
  mean plus 3 sigma of 30 samples at ss, -40 C, vdd 1.62 V, vdrv 1.98 V.
  Cause: the final inverter's input swings to vdd while its trip point
  follows vdrv, so its rising and falling delays part by 18 to 39 ps, and the
  1-2 and 2-1 symbol changes compare a rising MSB edge with a falling LSB
  edge. Three attempts are recorded, all on the schematic with the skew bench
  (``signoff sim benches/crossings.toml skew`` on trial netlists, 12 split
  crossings plus ss_cold and ff_hot, nominal devices unless samples are
  named).

  The first attempt put the n-wells of the PMOS devices in the output's
  rising path on vdrv (the driver's stage-2 PMOS, the converter's output PMOS
  and its power-down header), so that a higher vdrv slows the edge that the
  final stage speeds. The nominal skew at the splits fell to 1.7 to 23.4 ps,
  but with 30 samples the fix's review read 36.4 to 43.9 ps at four splits,
  with a sigma up to 6.7 ps. Body bias acts on the PMOS alone, so it cannot
  follow both the sf and the fs crossing, where the process already parts
  the rise and fall delays by up to 20 ps with equal supplies.

  The second attempt AC-coupled the final PMOS gate from stage 3, so that
  both final gates swing by vdd at any split. With a plain coupling
  capacitor the lanes came up stuck from the operating point. A keeper gated
  by the output fought every falling kick and left the gate level 0.2 V off.
  A keeper gated by stage 2, with a weak pull-down that defines the operating
  point, worked, but the final stage then rose 15 to 55 ps slower than it
  fell, the split still moved the skew by 20 ps because both edges scale with
  vdrv, and the rise delay followed the 125 MHz ripple by up to 30 ps p-p at
  ss_cold, because the gate is restored to vdrv only while the output is low.
  It was dropped.

  The third attempt kept the n-well tracking and retuned the taper. Scaling
  one stage width at a time (stage 2 and 3 PMOS and NMOS, final PMOS,
  converter output PMOS) and fitting the changes linearly predicted no better
  than 18.4 ps at the worst crossing. A sharper final-gate edge, with stage 2
  1.25 times and stage 3 1.5 times wider, cut the split's effect at ss_cold
  from 20.7 to 1 ps, and the nominal skew stays within 25.1 ps at every split
  and sf or fs crossing. With 30 samples it reads 37.1 to 46.8 ps at the
  three worst splits. This is the design kept, with the final PMOS made a
  high-threshold device (next entry). The split skew stays open in
  signoff/pending with these figures.

Lane timing over the splits
  The lane with its crossing at stage 3 and the A/B coupling at stage 3 was
  sized in schematic trials (trial netlists through the skew, prbs, idle and
  loop benches, nominal devices unless samples are named). These failed on
  the way:

  - Coupling inverters at 1.75 and 2 times stage 3's width latched at fs and
    ff, 100 C, vdd 1.62 V, vdrv 1.98 V: 23 of 31 edges, or none, reached the
    segments. Cause: the stage-3 NMOS, whose gate swings only to vdd, cannot
    flip the coupled pair there. Fix: 1.25 times, which left the split
    duty-cycle distortion at about plus and minus 10 ps (1.5 times gave
    plus and minus 8 ps with a 15% margin to the latch).
  - The LSB lanes scaled by width (0.6304 of every MSB device) ran 5 to
    10 ps behind the MSB lanes on like edges, moving with corner. Cause:
    finger widths that differ between the two lanes, and the converter
    loads left unequal by a dummy gate that has no Miller effect. Fix: the
    LSB has 5/8 of the MSB's fingers at the same finger widths, and an
    unloaded dummy inverter of two stage-1 fingers, which holds the
    like-edge offset within 2 ps over 26 crossings.
  - With no data at the pins the converter output rested mid-rail (0.3 to
    1.1 V), and at the cold corners both stage-3 nodes of a bit resolved low
    while the NAND enable was on, so the coupling fought stage 3: 9.4 to
    12 mA from vdrv, 20 to 27 mW. An 18 uA bleed from the converter's summing
    node set the idle output low (a 30 uA bleed raised the worst nominal
    skew to 17 ps, because the two arms' receiver edges are not mirror
    images). The lane's review then found the same fight with the pins at
    0 V, where the receivers turn off and the converter pairs leave
    saturation (38.7 mW at ff_hot), and a feedback-loop phase margin of
    52.4 degrees caused by the bleed. Fix: a header on the coupling's
    pull-ups, cut by a NOR of the stage-1 nodes, so the coupling conducts
    only while the arms disagree, and no bleed. Idle power was then at most
    13.3 mW with the pins at 1.2 V or 0 V, and the margin at least 61.5
    degrees, on the schematic lane of that trial. On the extracted revised
    core the margin is 59.7 degrees at ss_cold_vdrv_low (loop bench,
    signoff run at commit bb50909), short of the 60-degree budget. Each segment still rests at a rail, set by its converter's
    offset.
  - A 2 x 2 um MIM capacitor across the converter's feedback resistor
    raised the phase margin to 67 degrees, but slowed the converter's edge
    and raised the sampled skew sigma at fs, 100 C, vdrv 1.98 V from 3.6 to
    4.3 ps (29.1 ps at mean plus 3 sigma). It was dropped.
  - The header shifted the split duty cycle by about 2 ps toward vdrv low.
    Fix: stage 3's NMOS recentred (finger width 1.97 to 1.75 um).

Pre-shoot and rise time at the cold corners
  The segments still move 98 to 107 mV past their rail before an edge at
  ss, sf and fs, -40 C (6.1 to 6.6% of vdrv), against an aim of 5%, and rise
  in 68 to 71 ps against a 60 ps aim. A final stage 0.85 times as wide cut
  the pre-shoot by 5 mV only and slowed the rise to 77 ps, so the final
  stage was kept. A low-threshold final PMOS is not available at L = 0.18 um
  in the kit. Not fixed.

Receiver bandwidth
  Doubling the receiver pair to 48/0.4 um for matching cut its bandwidth
  from 2.64 to 2.05 GHz at tt with the first 150 um trunk estimate, against
  the 3 GHz budget. A 60 um trunk (receivers abutting the core) brought it to
  2.45 GHz. A 4.8 um converter pair reached 2.89 GHz but raised the sampled
  skew at fs, 100 C, vdrv 1.98 V from 29.1 to 30.6 ps in that trial. Not
  fixed; the bandwidth is printed by a stretch row.

Power-down current with vdrv above vdd
  The fix's review found 45 to 50 uA with pd high at ff and fs, 100 C, vdd
  1.62 V, vdrv 1.98 V (pd bench), against 10 uA. Cause: in power-down stage
  3 sits at vdd, so the final PMOS has 0.36 V of gate drive and leaks about
  13 uA per MSB driver. The first cut had the same fault, which no bench had
  run at a split. Fix: the final PMOS is a high-threshold device, 1.2 times
  wider to keep its rise edge, which brings the current to 3.6 and 4.0 uA
  there.

Idle current taken for a missing prefix
  signoff scored the pd_current row "not measured" at tt, where the idle
  current is 6.5 nA and the bench prints 0.0065 uA, because a figure that
  small looks to it like a value without its unit's prefix. Fix: the pd and
  pd8 benches list idle_ua as printed in its unit (as_printed). The same
  happened to the PAM-8 variant's pd8 bench at 5.5 nA.

Supply sweep without the coupling cells
  ``make plots`` at commit 4efe1f3 stopped with "the schematic of core has no
  .subckt coupling_msb": benches/supply.toml listed the cells of the lanes
  before the A/B coupling, so its sweep never ran and the plots were those of
  the earlier lane. No other configuration missed them. Fix: the coupling
  cells join its library (commit e80edbe), and the plots were made again.

Drawn core
----------

LSB lanes late after extraction
  The first extraction of the drawn core put both LSB lanes 20 ps behind the
  MSB lanes at tt (skew bench on the extracted core, 23.1 ps without
  mismatch), and the whole chain 115 ps slower than on the schematic. Cause:
  the wiring inside a driver cell does not scale with its devices, so the
  LSB stages, at 0.58 of the MSB widths, carry 0.68 of the MSB wiring, and
  the single-finger LSB first stage lost 10 ps to it alone. Fix: the LSB
  first stage at 0.82 of the MSB widths, its second stage at 0.7 (PMOS) and
  0.64 (NMOS), and its final PMOS at 0.61, tuned on the extracted core. The
  input dummy gate stays, because the converter then sees within 3% of the
  MSB lane's load.

Rise-versus-fall spread after extraction
  With the LSB delay mended, the extracted lane's rise came 12 ps after its
  fall at ss_cold and 15.5 ps before it at ff_hot, where the schematic had
  kept both within 6 ps. Cause: the extracted wiring changes the weights of
  the converter's temperature balance. Narrowing the restoring inverter's
  NMOS or the feedback inverter's PMOS moved both corners along the same line
  and could not close the spread. Fix: the feedback inverter's NMOS at
  2.5 um, which narrows the spread, with the drivers' stage-3 PMOS at
  51.4 um (MSB) and stage-3 NMOS at 20.2 um to centre it. The skew bench on
  the extracted core then reads 3.3, 6.8 and 9.7 ps at tt, ss_cold and
  ff_hot without mismatch. The sf and fs crossings are worse than on the
  schematic (doc/crossings.rst).

Saturation margin after the converter retune
  The 2.5 um feedback NMOS raises the trip point of node sum, which brings
  the mirror's output device closer to triode. The dcop bench reads 63.9 mV
  at fs_low_hot (84.7 mV before), still above the 50 mV row.

Revised core: LSB lanes late after extraction
  The first drawing of the revised lanes put the LSB segments 17 to 45 ps
  behind the MSB segments on like edges (lanes bench, tt to ss_cold), against
  about 1 ps on the schematic. Cause: the drawn stage-1 and stage-3 wires
  (19 and 81 fF on the MSB, 16 and 60 fF on the LSB) do not shrink with the
  5/8 sizing. Fix: the LSB stage 1 has 6 of the MSB's 8 fingers, and its
  dummy inverter was trimmed on the extracted core (one stage-1 finger gave
  -3.5 ps, none +6 ps, 0.55 of a finger -0.1 to -3.2 ps over the crossings).

Revised core: receiver trunks
  The first drawing ran all four receiver trunks the full 304 um width of the
  core between vss shields and under a met4 plate: 55 fF a net, and a
  receiver bandwidth of 1.2 GHz on the extracted core. Fix: each bit's pair
  spans its own half only, on met4 with nothing above and 8.5 um apart, 14 fF
  a net including the converters' own input wiring. The bandwidth is then
  2.0 GHz at tt (rxbw bench, extracted).

Revised core: stage 1 at sf, -40 C
  On the extracted core, stage 1 at twice the minimum length parted its rise
  and fall delays by 173 ps at sf, -40 C (117 ps on the schematic), and the
  coupling left 16 to 38 ps of it at the segments, so the nominal skew read
  42 ps there. Cause: a slow stage turns the process skew between its NMOS
  and PMOS into a large duty-cycle error. Fix: stage 1 at minimum length with
  the same gate area (12.8/0.18 and 5.92/0.15 um), which brought sf, -40 C to
  under 6 ps.

Merged extraction in the wrong model bins
  The merged extraction gave each merged device its total width and no finger
  count, so the kit's models picked the bin of a wide device for stage 1's
  0.53 um fingers, and the extracted core parted rise and fall by 38 ps at sf,
  -40 C against 16 ps with the finger count given. Fix: bedpam.merge writes
  nf with the merged width.

Skew at the splits on the extracted core
  With the drawn wiring the split duty-cycle distortion grew from about plus
  and minus 10 ps on the schematic to -15 and +14 ps (ss, -40 C, vdd 1.98 V
  and fs, 100 C, vdd 1.62 V), and 30 samples read 28.1 and 29.7 ps against
  30 ps. Three attempts to shrink it were tried on the schematic with the
  extracted wiring as estimates (skew bench, nominal devices): coupling at
  1.5 times stage 3 cut the split distortion to -12 and +9 ps but drew
  18.9 mW at tt, over the 18 mW power row, and 2 times latched at every
  vdrv-high split; a low-threshold stage-3 NMOS moved both sides by about
  -3.5 ps and narrowed the spread by 1.5 ps only; a stage 2 half again as
  wide made it worse (-14.8 and +12.9 ps). None was kept.

Sampled skew at the vdrv-high splits
  ``make crossings`` on the revised core (commit 55c5b75, extracted) sampled
  30 fixed-seed mismatch draws at fourteen crossings. Two exceed 30 ps at
  mean plus 3 sigma: ss at -40 C with vdd 1.62 V and vdrv 1.98 V (33.95 ps,
  nominal 13.4 ps, sigma 4.7 ps) and sf at the same supplies (30.53 ps,
  sigma 4.6 ps). Cause: with vdrv above vdd, stage 3's gate swings only to
  vdd while its PMOS source sits on vdrv, so each segment's rising edge lags
  its falling edge (+12 ps), and at a 1-2 or 2-1 change the MSB and LSB
  switch in opposite directions. The converters' mismatch adds to that. The
  miss is not confined to the cold corners: on the schematic the skew
  bench's 30 fixed-seed samples also exceed 30 ps at the same supplies at
  27 C (tt) and at 100 C (ss, the worst), which ``make crossings`` does not
  sample, while ff at 100 C stays under the row. That run is part of neither
  CI nor any make target, and its figures are not recorded in doc/. Both
  cases are listed in signoff/pending and are not corners of
  signoff/bedpam.toml. The split corners had been chosen by the nominal skew
  alone, which put fs at 100 C (13.7 ps) ahead of ss at -40 C (13.4 ps) for
  vdrv high. Fix so far: ss_cold_vdrv_high is now a corner of every row, so
  the miss stands in signoff/pending; the three attempts of the previous
  note are those recorded against it. ``make mismatch
  CORNER=ss_cold_vdrv_high`` (schematic) gives the converter 54% of the
  all-on variance (sigma 4.49 ps, mean 20.1 ps, 33.6 ps at mean plus 3
  sigma). Worked from that table and not simulated: four times the
  converter's device area would take the sigma to about 3.5 ps and the
  figure to about 30.5 ps, still over the row with the mean unchanged, and
  would load the receiver, whose bandwidth already misses its budget.

Model
-----

Delay line too short for the lane
  The lane's delay from receiver output to segment is about 490 ps at tt
  (the characterisation transient on the extracted core), longer than the
  400 ps unit interval. A line of three plain RC sections
  stretched to that delay smeared a one-symbol pulse below its threshold, and
  the calibration lost lane edges within two passes. Three limiting sections
  failed the same way. Fix: six sections, each limiting its input as an
  inverter does (tanh with a gain of 3), so a one-symbol pulse arrives whole.

Calibration lost edges with a receiver offset
  With one receiver load resistor 1.6 times too long (0.2 V output offset), the
  characterisation's pattern, which switched both bits every symbol, lost lane
  pulses in the transistor run and the lane fit stopped. Fix: the pattern
  holds each symbol for two unit intervals, and the lanes are fitted by order
  from the settled start of the run.

PRBS15 stimulus corners merged
  The first PRBS15 run warned of non-increasing PWL time points. Cause: the
  stimulus wrote times with six significant digits, which at 13 us is a
  10 ps grid, coarser than the 58 ps ramps. Fix: ten significant digits.

Model fault that the bench could not survive
  The first candidates for the model's fault were tried with the model bench
  on patched netlists at tt. The centre-tap MIM capacitor moved onto outp
  left the model's lanes without edges in the calibration, so the bench
  stopped with no figure. One load resistor at 1.33 times its length
  (0.11 V offset) moved neither RLM (0.985). At 1.6 times (0.2 V) the model
  read 0.915 and the transistors 0.881. Twice its length (0.33 V) gave 0.751
  and 0.783 and became the fault. In the first fault check of signoff it
  still stopped the bench at two corners, because at fs_low_hot a lane never
  followed its input in the transistor run and the fit raised, and a run
  with no value does not count as caught. Fix: a lane with no edges keeps
  its starting timing and the model runs on, and the fault was then caught
  by model_rlm at all six corners in CI (0.62 to 0.90).

Slow DC sweeps at sf, -40 C with vdrv above vdd
  The characterisation's DC sweeps took 7 minutes at sf_cold_vdrv_high,
  against seconds elsewhere, because every sweep point needed gmin stepping.
  A larger DC iteration limit and a shunt conductance on every node changed
  nothing. Fix: 41 points a sweep in place of 201, which costs nothing in the
  fit (receiver gain 4.280 against 4.288 at tt).

PRBS15 run cut short
  The first PRBS15 runs ended 3.5 ns early and the optics found no eye, and
  once the file source was in, the last symbol read wrong. Causes: the stop
  time was written with four significant digits, and the file source does
  not hold its last value beyond its table. Fix: nine digits for the stop,
  and the table runs ten unit intervals past the stream.

PRBS15 run costs more than a transistor PRBS7 run
  The model alone on PRBS15 (13.1 us) first took 347 s at tt. Cause: ngspice
  looks up a PWL source from its first point at every evaluation, so the
  lookup grows along the 32,767-symbol stream. Fix: the model15 bench plays
  the stream from a table through ngspice's file source, which brought the
  run to 72 to 119 s over the corners. That is still 1.8 to 3.3 times the
  transistors' PRBS7 run (36 to 51 s), against the aim of no more. Cause: the
  six staggered sections keep ngspice near 20 ps steps with about four
  Newton iterations each. A larger maximum step and looser tolerances left
  the step count where it was, and three sections could not carry the lane's
  delay. Not fixed. The CI time stays within its bound.
