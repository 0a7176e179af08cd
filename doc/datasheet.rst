bedpam datasheet
================

bedpam drives a push-pull segmented silicon Mach-Zehnder modulator from two
binary-weighted CML bit streams. Each arm of the modulator carries an MSB
segment and an LSB segment, every segment is a lumped capacitor driven rail to
rail by its own CMOS inverter chain, and the segment lengths set the four
optical levels. There is no electrical DAC. The IP uses the 1.8 V devices of
SKY130 and runs at 2.5 GBd (5 Gb/s).

Optical DAC
-----------

A segment of length L at voltage V shifts the phase of its arm by
pi V L / VpiL, with VpiL = 1.5 V cm. With both arms driven in push-pull and the
modulator biased at quadrature, the intensity is

.. math::

   I = \frac{1}{2}\left(1 + \sin\left(\frac{\pi}{V_{\pi}L}
       \sum_k L_k (V_{k,A} - V_{k,B})\right)\right)

Each bit moves the phase by plus or minus theta_k = pi Vdrv L_k / VpiL, so the
four levels sit at -theta_M - theta_L, -theta_M + theta_L, theta_M - theta_L
and theta_M + theta_L. Equal optical spacing under the sine needs
sin(theta_M + theta_L) = 3 sin(theta_M - theta_L). With the two lengths summing
to the specification's 1.5 mm at 1.8 V, this gives:

.. list-table::
   :header-rows: 1

   * - Segment
     - Length
     - Load (0.2 fF/um plus a 30 fF bump)
   * - MSB
     - 988 um
     - 227.6 fF
   * - LSB
     - 512 um
     - 132.4 fF

A rail change scales both phases together, so the lengths are kept over the
supply range. The ideal RLM with these lengths is 0.990 at 1.62 V, 0.999 at
1.8 V and 0.990 at 1.98 V (bedpam.optics, computed from the formula above).
Other lengths can be given to the optics (``make optics LENGTHS=980,520``), and
980 um with 520 um gives 0.957 to 0.976 over the same range.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - msb_p, msb_n
     - input
     - MSB data, CML, at least 150 mV p-p differential at the pins, common
       mode 1.2 V, terminated on chip by 2 x 50 ohm
   * - lsb_p, lsb_n
     - input
     - LSB data, same levels
   * - seg_a_msb, seg_a_lsb
     - output
     - arm A segment electrodes, 0 to vdrv
   * - seg_b_msb, seg_b_lsb
     - output
     - arm B segment electrodes, the complement of arm A
   * - iref
     - input
     - 50 uA reference current sunk by the IP
   * - pd
     - input
     - power-down, active high, on vdd
   * - vdd
     - supply
     - 1.62 to 1.98 V, receivers, converters, bias and driver tapers
   * - vdrv
     - supply
     - 1.62 to 1.98 V, final stage of each segment driver and the n-wells of
       the rising-path PMOS devices
   * - vss
     - ground
     -

Operating conditions
--------------------

vdd and vdrv are independent, and either can sit anywhere from 1.62 to 1.98 V
while the other is at either end of that range. The temperature range is -40
to 100 C. No power sequence is needed: every n-well sits on its own PMOS's
source rail, so no junction is forward-biased with either rail at 0 V, and the
A/B coupling is cut by enables made on vdd. With one rail at 0 V and the other
at 1.98 V the IP draws at most 0.80 uA (railoff bench, see Results).

With no data at the pins (zero differential, the host's common mode or 0 V
from a host that is not powered) and pd low, every segment rests within
0.05% of a rail and the supplies draw at most 13.8 mW (at ff_hot) (idle bench).
Which rail a segment rests at is set by its converter's offset. The coupling
of a bit conducts only while its two arms disagree, so it never fights the
drivers in that state.

Blocks
------

Every block is a leaf cell in xschem/ with the reason for each size beside the
device. core.spice places the four lanes in the order A-MSB, B-MSB, A-LSB,
B-LSB, with the coupling cell of each bit between its two lanes, and
layout/core.tcl draws them (see Layout). bedpam.spice adds the two receivers
and the bias with the wire-load estimates between the blocks (0.15 fF/um of
route, 0.2 fF/um on the segment outputs). The receivers abut the core's input
edge, so their outputs reach the core's trunks over an estimated 20 um. The core's own wiring comes from
its extraction in the sign-off runs, and core.spice carries estimates taken
net by net from that extraction for the schematic view.

cml_rx
  Two 50 ohm res_high_po resistors (four 200 ohm strips each) terminate the
  pins into a centre tap decoupled by a 1.8 pF MIM capacitor. An NMOS pair
  (48/0.4 um, sized for matching) with 1 kohm res_high_po loads (5.7/15 um)
  runs on a 0.96 mA tail mirrored 50 times from its 20 uA bias. The tail and
  loads put the output common mode near vdd - 0.5 V, which the converter's
  pair and mirror need for their saturation margin.

cml2cmos
  An NMOS pair (6.4/0.3 um) on a 0.16 mA tail with a low-threshold PMOS
  mirror load turns the receiver's differential output into a current into
  node sum. A resistive-feedback inverter (about 4 kohm of res_high_po) holds
  sum near its trip point, and a restoring inverter gives the CMOS output.
  The converter runs on vdd alone. Arm B takes the receiver outputs swapped.
  In power-down the tail stops, a footer cuts the feedback inverter's crowbar
  current, a header cuts the output PMOS, and out is held low.

segdrv_msb, segdrv_lsb
  Four inverters. Stages 1 and 2 run on vdd and stages 3 and 4 on vdrv, so the
  crossing to vdrv is at stage 3's gate and only two stages see the ripple.
  Stage 1 has the area that its mismatch budget needs at the minimum length
  (12.8/0.18 um PMOS and 5.92/0.15 um NMOS in eight fingers for the MSB),
  because a long stage 1 parted rise and fall at sf, -40 C. The final
  stage of the MSB driver is a 90/0.18 um standard-threshold PMOS and a
  31.5/0.15 um NMOS, whose gates swing 0 to vdrv at any split. Stage 3's NMOS
  is narrow on purpose: it centres the rise-versus-fall delay difference
  that a split leaves at stage 3 (its gate swings to vdd, its PMOS source
  sits on vdrv), so vdrv 0.36 V above and below vdd part the delays by
  about equal and opposite amounts. The LSB driver has 5/8 of the MSB's
  fingers in stages 2 to 4 at the same finger widths, the ratio of the two
  segment loads with their output wire, so both bits track over corners.
  Its stage 1 has 6 of the MSB's 8 fingers, which the extracted core's
  like-edge offset between the bits set, and an unloaded dummy inverter of
  0.55 of a stage-1 finger on its input evens the two converters' loads.

coupling_msb, coupling_lsb
  Arm A and arm B of one bit carry complements, so cross-coupled inverters
  on vdrv between their stage-3 nodes pull each lane's rise and fall delays
  to their average and cancel most of the rise-versus-fall difference that
  the crossing and the converters leave (the same cells as the duty-cycle
  correction after a CML-to-CMOS converter in the 2013 optical transmitter
  dissertation, Chapter 4). They are 1.25 times as wide as stage 3. The
  pull-downs share a footer gated by a NAND of the two arms' stage-1 nodes,
  and the pull-ups a header cut by a NOR of them, both on vdd. The coupling
  therefore conducts only while the arms disagree, as they do with data,
  and is off in power-down, with vdd absent, and with no data at the pins.
  The LSB cell has 5/8 of the MSB cell's fingers.

bias
  An NMOS diode sinks iref, a 20 uA NMOS branch feeds a low-threshold PMOS
  diode, and six PMOS copies source 20 uA into the bias diodes of the two
  receivers and four converters. In power-down a switch cuts the NMOS branch,
  the PMOS gates go to vdd and the outputs are clamped to vss. The iref diode
  stays on, so the lanes follow their inputs again within 41.2 ns after
  pd falls (pd bench, worst corner in the results below).

Layout
------

The drawn core is the cell core, 304.1 x 75.8 um, written by layout/core.tcl
with the kit's device generators in Magic (``make layout``). From left to
right it holds A-MSB, coupling_msb, B-MSB, A-LSB, coupling_lsb and B-LSB, each
lane with its converter in the lower row and its driver in the upper row.
Arm B's lanes are drawn mirrored, so both arms of a bit meet their coupling
cell at its edges on equal, short wires, and the coupling cell spans both rows
on the converters' and drivers' rails. A column of shorted dummy devices
closes each row at each end. Each bit's two receiver trunks run under its own
half of the core on met4, the LSB pair the mirror image of the MSB pair, and
all four are of one length; each converter input drops onto its trunk, and
the drops of the upper trunk run on to the lower one, so each net crosses the
other once. pd runs on met1 below the trunks. Each converter's input pair is
interdigitated (ABBA) with dummies at both ends, and its mirror pair likewise.
The segments leave at the top edge on met2. vdd, vss and vdrv run on met4
straps, and the drivers' final stage has a vss strap of its own apart from
the converters' rails.

signoff/core.toml holds the drawn core to zero DRC errors in the kit's
KLayout deck and in Magic's rules, an LVS match against spice/core.spice with
its children's netlists, and the core_edges row of the core alone (benches/
lanes.sp: the core driven through 1 kohm from a CML-level source, bias
currents from sources, segments loaded as in the whole circuit). Extraction
is capacitance only. Magic extracts every finger as a device, and
bedpam.merge merges the parallel fingers, keeping each device's finger count
so that the kit's width bins apply, for the
whole-circuit decks, which signoff accepts through its extracted key after
matching it against the schematic.

.. figure:: plots/core.png

   The drawn core (layout/core.tcl, rendered by ``make plots``).

Model
-----

The behavioural model is Verilog-A written as equations, with no events, in
model/rx.va and model/lane.va. OpenVAF compiles both for ngspice
(``make model``, build/model/), and the configuration loads them through its
spice.osdi key. spice/bedpam_model.spice has the ports of bedpam, with two
receivers and four lanes, arm B taking its receiver's outputs swapped. Any
whole-circuit bench can include it in place of spice/bedpam.spice.

bedpam_rx
  Two resistors of r_term into a centre tap decoupled by 1.8 pF terminate the
  pins. The output difference is limit tanh(gain vin / limit) + offset through
  one pole, and both outputs sit about vdd - drop.

bedpam_lane
  The input difference, less the lane's offset, is limited by tanh with a
  scale of vlin. A line of six sections follows, each a time constant tau
  that limits its input with tanh(3 x), as an inverter stage does, so a line
  long enough for the lane's 490 ps carries a one-symbol pulse whole. The
  line's output gates a pull-up of i_up tanh((vdrv - out) / 0.3 V) and a
  pull-down of i_down tanh(out / 0.3 V), which charge the segment load of the
  fixture outside the module. The gate's threshold sits at shift, which
  parts the rise and fall delays, and pd high turns the pull-up off. Because
  the segment is pulled to vdrv itself, the ripple reaches it as in the
  transistors.

The parameters come from runs of the transistors at the corner under test,
made inside each model bench by bedpam.model through the netlist that signoff
gives (cml_rx and bias on the schematic, the extracted core):

.. list-table::
   :header-rows: 1

   * - Parameters
     - Run
   * - gain, limit, offset, drop, r_term of each receiver
     - DC sweep of each bit's differential pin drive to 0.5 V open circuit
       in 25 mV steps, on the whole circuit
   * - pole of each receiver
     - AC run at the drive where the receiver's output difference crosses
       zero
   * - offset and vlin of each lane
     - fine DC sweep (0.5 mV steps) about that crossing, the lane's 50%
       point and its 10 to 90% span
   * - tau, shift, i_up, i_down of each lane
     - transient of the whole circuit without ripple, both bits switching
       with each symbol held for two unit intervals. Each lane's rise and
       fall delays from its input's zero crossing to its segment's half rail,
       and its mean 20-80% edges, are the targets. The model runs the same
       pattern, and the four parameters are moved until every delay is
       within 0.5 ps and every edge within 1% (at most ten passes)

At tt the receivers come out with a gain of 4.28, a limit of 1.04 V and a
pole of 1.36 GHz, and the lanes with tau of 100 ps and i_up of 8.9 mA (MSB)
and 5.2 mA (LSB), fitted on the extracted core in the model bench's run at
commit 84766e3 named below. The model writes no file that another bench reads. The model
bench runs the model and the transistors on the same PRBS7 stream with the
fixture's ripple, loads and sources, and prints both RLMs, their difference
and the ratio of the two runs' analysis times. The model15 bench repeats the
characterisation and runs the model alone on PRBS15 (32,767 symbols after the
8-symbol preamble, 13.1 us), with the stream played by a file source because
ngspice looks up a PWL source from its first point at every step.
``make model-check`` runs the model bench at one corner (CORNER, default tt),
on the extracted core or, with VIEW=sch, on the schematic.

The model's figures below come from ``signoff sim signoff/bedpam.toml model
model15 --samples 0`` at commit 84766e3. The transistor RLM is that of the
extracted core with the receivers and bias on the schematic, on the same
stream, and the analysis times are ngspice's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_low_hot
     - fs_hot_vdrv_high
     - sf_cold_vdrv_high
   * - model RLM, PRBS7
     - at least 0.92
     - 0.9854
     - 0.9745
     - 0.9815
     - 0.9744
     - 0.9808
     - 0.9808
   * - transistor RLM, PRBS7
     -
     - 0.9854
     - 0.9744
     - 0.9814
     - 0.9744
     - 0.9806
     - 0.9807
   * - model RLM less transistor RLM
     - at most 0.02
     - 0.000003
     - 0.000064
     - 0.000039
     - 0.000004
     - 0.000157
     - 0.000039
   * - model RLM, PRBS15 (stretch)
     - at least 0.92
     - 0.9994
     - 0.9903
     - 0.9894
     - 0.9902
     - 0.9896
     - 0.9895
   * - transistor PRBS7 analysis time (s)
     -
     - 36.6
     - 37.1
     - 36.0
     - 47.1
     - 48.6
     - 51.4
   * - model PRBS7 analysis time (s)
     -
     - 1.01
     - 1.01
     - 1.03
     - 1.92
     - 1.84
     - 1.29
   * - model PRBS15 analysis time (s)
     -
     - 99.9
     - 72.3
     - 119.1
     - 84.0
     - 96.9
     - 91.6

The model agrees with the transistors within 0.0002 of RLM at every corner,
because both RLMs are set by full-swing segments and the ripple on vdrv,
which the model's pull-up passes to the segment as the final PMOS does. The
model's PRBS15 RLM is higher than its PRBS7 RLM because the ripple's
correlation with the 127-symbol pattern averages out over 32,767 symbols. A
PRBS15 run takes 1.8 to 3.3 times the transistors' PRBS7 run, against the aim
of no more (doc/failures.rst).

.. figure:: plots/eye_model_prbs15.png

   Optical eye of the model on PRBS15 at tt, parameters from the extracted
   core at tt (``make plots`` at commit 18bba43).


Results
-------

Every whole-circuit figure below is simulated on the extracted core (Magic,
capacitance only, parallel fingers merged by bedpam.merge), with the receivers
and the bias as schematics. The loop bench keeps the converter's schematic and
adds the extracted wiring of its two loop nets and output, and the dcop bench probes the
schematic cells, because capacitance-only extraction cannot move an operating
point. The per-corner figures come from ``signoff sim signoff/bedpam.toml prbs
rate32 ripple skew loop dcop pd --samples 0`` at commit 9ceb5d1, except the
phase margins, which come from ``signoff sim signoff/bedpam.toml loop`` at
commit 08d7998, after the loop bench took the converter output's wiring from
the extraction. The skew with
samples comes from ``signoff sim signoff/bedpam.toml skew`` at commit e7326f0
(tt, the locked row) and from ``make crossings`` at commit cd363de (the other
corners). The locked skew row samples at tt alone, and the project row
skew_split at the two split corners. Figures in parentheses are recorded but
judged by no row. fs_low_hot is a crossing that once missed the saturation
margin, and the two split corners are the splits whose sampled skew is
largest.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_low_hot
     - fs_hot_vdrv_high
     - sf_cold_vdrv_high
   * - symbol errors, PRBS7 at 2.5 GBd
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - RLM at 2.5 GBd
     - at least 0.92
     - 0.985
     - 0.974
     - 0.981
     - 0.974
     - 0.981
     - 0.981
   * - worst 20-80% rise (ps)
     - at most 120
     - 39.2
     - 68.8
     - 31.6
     - 44.0
     - 37.4
     - 37.2
   * - worst 20-80% fall (ps)
     - at most 120
     - 40.4
     - 48.5
     - 38.6
     - 50.6
     - 58.9
     - 50.4
   * - edge displacement under ripple (ps p-p)
     - at most 25
     - 3.4
     - 10.4
     - 2.0
     - 3.7
     - 2.7
     - 2.7
   * - total power (mW)
     - at most 18 at tt
     - 13.6
     - 
     - 
     - 
     - 
     - 
   * - segment swing (%)
     - at least 95
     - 99.97
     - 99.85
     - 99.98
     - 99.89
     - 99.88
     - 99.94
   * - feedback-inverter phase margin (deg)
     - at least 45
     - 65.4
     - 64.5
     - 68.1
     - 74.5
     - 72.0
     - 63.6
   * - pin amplitude (mV)
     - at least 150
     - 164.8
     - 173.3
     - 155.0
     - 154.8
     - 167.3
     - 163.1
   * - saturation margin (mV)
     - at least 50
     - 136.4
     - 109.2
     - 138.4
     - 63.9
     - 67.6
     - 182.6
   * - current with pd high (uA)
     - at most 10
     - 0.00651
     - 0.00525
     - 0.589
     - 0.311
     - 3.75
     - 0.00483
   * - wake-up after pd falls (ns)
     - at most 100
     - 35.8
     - 41.1
     - 34.9
     - 39.4
     - 39.0
     - 41.8
   * - RLM at 3.2 GBd (stretch)
     - at least 0.90
     - 0.993
     - 
     - 
     - 
     - 
     - 
   * - MSB-to-LSB skew, mean + 3 sigma of 30 samples (ps)
     - at most 30
     - 28.5
     - (39.7)
     - (40.3)
     -
     - 69.4 (not met)
     - 68.1 (not met)
   * - MSB-to-LSB skew without mismatch (ps)
     - (budget 15)
     - 
     - 
     - 
     - 
     - 
     - 

The split skew row is not met, after three recorded attempts (doc/failures.rst)
and stands in signoff/pending. Without mismatch the lane's rise-versus-fall
difference follows process skew and temperature, and doc/crossings.rst lists
the crossings where the skew passes 30 ps even with equal supplies (ss at
1.62 V and 100 C, sf at -40 C, fs at 100 C). The core alone (signoff/core.toml,
``signoff sim signoff/core.toml lanes`` at commit 9ceb5d1) gives its slowest
segment edge as 37.2, 56.3 and 35.3 ps at tt, ss_cold and ff_hot, against
120 ps.

Every bench, the PAM-8 variant's included, was also run once at 23 crossings
of process, supply, temperature and resistor spread (doc/crossings.rst).
Every row held there except the skew.

.. figure:: plots/eye_tt.png

   Optical eye of the PRBS7 run at tt (tt_1v8 of ``make plots``), extracted
   core.

.. figure:: plots/eye_ss_cold.png

   The same at ss_cold, the slowest corner.

.. figure:: plots/edges.png

   The four segment voltages over eight symbols of the same tt run, with the
   symbol sent above each unit interval.

RLM margin over supply
~~~~~~~~~~~~~~~~~~~~~~

The lengths are fixed at 988 um and 512 um for every supply. The RLM then
depends on the supply, through the sine's compression and the ripple, and
hardly on the process.

.. include:: rlm_supply.rst

.. figure:: plots/rlm_supply.png

   RLM against supply at each process corner, 27 C, extracted core
   (``make plots``).

Rows
----

Every row of signoff/bedpam.toml and signoff/core.toml is listed below with
its worst result over the corners. The view says what was simulated: the
extracted core (with the receivers and bias on the schematic), the schematic,
or the model. The runs are:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - A
     - ``signoff sim signoff/bedpam.toml prbs rate32 ripple skew loop dcop pd --samples 0``
     - 9ceb5d1
   * - B
     - ``signoff sim signoff/bedpam.toml skew`` (30 samples at tt)
     - e7326f0
   * - C
     - ``make crossings`` (samples at the split corners)
     - cd363de
   * - D
     - ``signoff sim signoff/core.toml lanes``
     - 9ceb5d1
   * - E
     - ``signoff sim signoff/bedpam.toml loop``
     - 08d7998
   * - F
     - ``signoff sim signoff/bedpam.toml model model15 --samples 0``
     - 84766e3
   * - G
     - ``signoff sim signoff/bedpam.toml prbs8 pd8 --samples 0``
     - 1ab67e9

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst at
     - View
     - Run
   * - symbol errors, PRBS7 at 2.5 GBd
     - 0
     - 0
     - every corner
     - extracted
     - A
   * - RLM at 2.5 GBd
     - at least 0.92
     - 0.974
     - fs_low_hot
     - extracted
     - A
   * - segment 20-80% rise
     - at most 120 ps
     - 68.8 ps
     - ss_cold
     - extracted
     - A
   * - segment 20-80% fall
     - at most 120 ps
     - 58.9 ps
     - fs_hot_vdrv_high
     - extracted
     - A
   * - MSB-to-LSB skew, mean + 3 sigma, 30 samples at tt
     - at most 30 ps
     - 28.5 ps
     - tt
     - extracted
     - B
   * - the same at the two split corners (project row)
     - at most 30 ps
     - 69.4 ps, not met
     - fs_hot_vdrv_high
     - extracted
     - C
   * - edge displacement under vdrv ripple
     - at most 25 ps p-p
     - 10.4 ps
     - ss_cold
     - extracted
     - A
   * - total power at tt
     - at most 18 mW
     - 13.6 mW
     - tt
     - extracted
     - A
   * - segment swing
     - at least 95%
     - 99.85%
     - ss_cold
     - extracted
     - A
   * - feedback-inverter phase margin
     - at least 45 deg
     - 63.6 deg
     - sf_cold_vdrv_high
     - schematic converter, extracted wiring
     - E
   * - pin amplitude (project row)
     - at least 150 mV
     - 154.8 mV
     - fs_low_hot
     - extracted
     - A
   * - saturation margin (project row)
     - at least 50 mV
     - 63.9 mV
     - fs_low_hot
     - schematic
     - A
   * - current with pd high (project row)
     - at most 10 uA
     - 3.75 uA
     - fs_hot_vdrv_high
     - extracted
     - A
   * - wake-up after pd falls (project row)
     - at most 100 ns
     - 41.8 ns
     - sf_cold_vdrv_high
     - extracted
     - A
   * - slowest segment edge of the core alone (core.toml)
     - at most 120 ps
     - 56.3 ps
     - ss_cold
     - extracted
     - D
   * - RLM at 3.2 GBd (stretch)
     - at least 0.90
     - 0.993
     - tt
     - extracted
     - A
   * - model agreement: model RLM less transistor RLM, PRBS7
     - at most 0.02
     - 0.00016
     - fs_hot_vdrv_high
     - model against extracted
     - F
   * - model RLM on PRBS7 (project row)
     - at least 0.92
     - 0.974
     - fs_low_hot
     - model
     - F
   * - model RLM on PRBS15 (stretch)
     - at least 0.92
     - 0.989
     - ff_hot
     - model
     - F
   * - PAM-8 symbol errors, PRBS7 at 2.5 GBd (project row)
     - 0
     - 0
     - every corner
     - schematic
     - G
   * - PAM-8 step ratio, smallest over mean step (project row)
     - at least 0.85
     - 0.929
     - ff_hot
     - schematic
     - G
   * - PAM-8 segment 20-80% rise (project row)
     - at most 120 ps
     - 61.6 ps
     - ss_cold
     - schematic
     - G
   * - PAM-8 segment 20-80% fall (project row)
     - at most 120 ps
     - 51.2 ps
     - fs_hot_vdrv_high
     - schematic
     - G
   * - PAM-8 pin amplitude (project row)
     - at least 150 mV
     - 155.0 mV
     - fs_low_hot
     - schematic
     - G
   * - PAM-8 current with pd high (project row)
     - at most 10 uA
     - 4.72 uA
     - fs_hot_vdrv_high
     - schematic
     - G
   * - PAM-8 wake-up after pd falls (project row)
     - at most 100 ns
     - 45.8 ns
     - sf_cold_vdrv_high
     - schematic
     - G


PAM-8 variant
-------------

The PAM-8 variant adds a third bit, mid, with a third receiver and a third
segment and lane on each arm, at the same 2.5 GBd (7.5 Gb/s). Bits are taken
in threes from the PRBS, Gray-coded to eight symbols (symbol k has the Gray
word ``k ^ (k >> 1)``) and decoded into three binary-weighted bits. The variant is
simulated on the schematic with wire-load estimates, and is not drawn.

With three lengths summing to 1.5 mm, exactly equal steps under the sine are
not reachable. The lengths below maximise the smallest of the seven steps
between adjacent levels. The level-mismatch figure of PAM-8 is the step
ratio, the smallest step over the mean step, which is 0.9573 at 1.62 V and
0.9574 at 1.8 V and 1.98 V with ideal rail-to-rail drive (bedpam.optics, no
simulation). The plan's review (finding P3, worked in Python on ideal
segments) found that a length one micron off moves it by up to 0.009 and the
ripple's phase against the pattern by up to 0.04, so every lane must reach
full swing.

.. list-table::
   :header-rows: 1

   * - Segment
     - Length
     - Load
     - Driver
     - Scale from segdrv_msb
   * - MSB
     - 849 um
     - 199.8 fF
     - segdrv8_msb
     - 0.892
   * - MID
     - 428 um
     - 115.6 fF
     - segdrv8_mid
     - 0.565
   * - LSB
     - 223 um
     - 74.6 fF
     - segdrv8_lsb
     - 0.406

Each lane has the PAM-4 lane's form: stages 1 and 2 on vdd, stages 3 and 4
on vdrv with the crossing at stage 3's gate, a standard-threshold final PMOS,
a narrow stage-3 NMOS that centres the split duty cycle, and each bit's arms A
and B joined at stage 3 by a coupling cell (coupling8_msb, coupling8_mid,
coupling8_lsb) whose footer and header are gated by a NAND and a NOR of the
two arms' stage-1 nodes. segdrv8_msb has 7 of segdrv_msb's 8 fingers in each
stage, and segdrv8_mid and segdrv8_lsb are scaled from segdrv_msb by their
segment load plus its 30 fF output wire (0.554 and 0.398 by width in stages 2
to 4), with finger counts that keep segdrv_msb's width bins and every finger
at least 0.42 um wide. Their stage 1 keeps the earlier long devices (width
and length doubled for matching); the PAM-4 drivers moved to the minimum
length after the drawn core parted rise and fall at sf, -40 C
(doc/failures.rst), which the variant, simulated on the schematic, has not
needed for its rows. Each coupling cell is 1.25 times its lane's stage 3.
bias8 is the bias cell with three receiver and six converter outputs. The
xschem schematics are the sources, with the reason for each size beside its
device. spice/core8.spice holds the six lanes (A-MSB, B-MSB, A-MID, B-MID,
A-LSB, B-LSB, arm B with swapped converter inputs, each bit's coupling cell
between its lanes) with its own converter-to-driver wire estimates, and
spice/bedpam8.spice adds the three receivers and bias8. Its ports are those
of bedpam with mid_p, mid_n, seg_a_mid and seg_b_mid added.

The variant's rows hold at every corner of signoff/bedpam.toml. The figures
below come from ``signoff sim signoff/bedpam.toml prbs8 pd8 --samples 0`` at
commit 1ab67e9, on the schematic with wire-load estimates. Figures without a
limit are recorded and judged by no row. The power exceeds the PAM-4
variant's 18 mW at ff_hot, which no row bounds for PAM-8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_low_hot
     - fs_hot_vdrv_high
     - sf_cold_vdrv_high
   * - symbol errors, PRBS7 at 2.5 GBd
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - step ratio
     - at least 0.85
     - 0.942
     - 0.955
     - 0.929
     - 0.954
     - 0.932
     - 0.932
   * - worst 20-80% rise (ps)
     - at most 120
     - 35.5
     - 61.6
     - 27.9
     - 39.1
     - 33.2
     - 34.5
   * - worst 20-80% fall (ps)
     - at most 120
     - 34.6
     - 41.0
     - 31.8
     - 43.8
     - 51.2
     - 42.9
   * - pin amplitude (mV)
     - at least 150
     - 165.0
     - 173.5
     - 155.1
     - 155.0
     - 167.5
     - 163.3
   * - current with pd high (uA)
     - at most 10
     - 0.0056
     - 0.0029
     - 0.877
     - 0.490
     - 4.72
     - 0.0027
   * - wake-up after pd falls (ns)
     - at most 100
     - 40.9
     - 45.0
     - 38.0
     - 44.6
     - 43.4
     - 45.8
   * - segment swing (%)
     -
     - 99.97
     - 99.89
     - 99.98
     - 99.92
     - 99.95
     - 99.97
   * - largest bit-to-bit skew in an arm (ps)
     -
     - 3.3
     - 7.2
     - 2.2
     - 6.0
     - 5.9
     - 4.0
   * - total power (mW)
     -
     - 16.3
     - 12.1
     - 23.5
     - 14.3
     - 15.2
     - 13.3

Testbenches
-----------

Every whole-circuit bench drives the four data pins from 50 ohm sources with
straight 35 ps (20-80%) edges at 330 mV p-p differential open circuit, so that
the pins see at least 150 mV with the termination anywhere in its spread. vdd
and vdrv come through 0.2 ohm each, and vdrv carries 100 mV p-p of ripple at
125 MHz. iref comes from a 50 uA source with 1 Mohm and 1 pF across it, fed
from its own rail, so that the supply power and the power-down current leave
the reference out. Each segment is loaded with its capacitance returned to a
2.0 V reverse-bias source.

The data are PRBS7 (x^7 + x^6 + 1, seeded all ones). Bits are taken in pairs,
Gray-coded to symbols (00, 01, 11, 10 to 0, 1, 2, 3) and decoded to the binary
MSB and LSB of the symbol index. A run holds 127 symbols after an 8-symbol
preamble, which repeats the end of the stream.

.. list-table::
   :header-rows: 1

   * - Bench
     - Pattern
     - Figures
   * - prbs
     - PRBS7 at 2.5 GBd
     - symbol_errors, rlm, rise_ps, fall_ps, swing_pct, vin_mv, power_mw,
       and preshoot_mv (each segment's largest move past its rail before
       an edge, printed without a row)
   * - rate32
     - PRBS7 at 3.2 GBd
     - rlm
   * - ripple
     - 0, 3 clock pattern, with and without ripple
     - edge_pp_ps
   * - skew
     - 0-3-0-3-1-2-1-2, repeated four times, with mismatch
     - skew_ps, and dcd_ps (each segment's rise-minus-fall delay, printed
       without a row)
   * - loop
     - AC, loop broken at the feedback resistor, converter schematic with the
       extracted wiring of both loop nets and the output
     - pm_deg
   * - dcop
     - operating point with both inputs at their common mode, on the schematic
       cells, because the flat extracted core renumbers its devices
     - margin_mv
   * - lanes (core.toml)
     - the core alone, 0-3-1-2 repeated six times, driven through 1 kohm
       with 0.75 V p-p differential about vdd - 0.5 V
     - edge_ps
   * - pd
     - pd high until 20 ns, then the clock pattern, 90 ns in all
     - idle_ua, wake_ns
   * - idle
     - pd low and zero differential at the pins, first at the host's
       common mode of 1.2 V and then at 0 V from a host that is not
       powered, 40 ns each
     - power_mw, rail_pct (the largest distance of a segment from its
       nearer rail, share of vdrv)
   * - railoff
     - one rail at 0 V and the other at 1.98 V whatever the corner: vdrv
       off with pd high, then vdd off with pd and the reference following
       vdd to 0 V, the host's common mode on the pins
     - current_ua (the live rail's current)
   * - rxbw
     - AC from the 50 ohm sources to each receiver's differential output,
       loaded by the core
     - bandwidth_ghz (the lower of the two receivers' -3 dB points), gain
   * - model
     - characterisation, then PRBS7 at 2.5 GBd on the model and on the
       transistors
     - rlm, rlm_transistor, rlm_error, symbol_errors, cpu_ratio,
       calibration_ps
   * - model15
     - characterisation, then PRBS15 at 2.5 GBd on the model alone
     - rlm, symbol_errors, cpu_s, calibration_ps, and the eye PNG
   * - prbs8
     - PRBS7 in threes, PAM-8 at 2.5 GBd, on the PAM-8 variant
     - symbol_errors, step_ratio, rise_ps, fall_ps, swing_pct, skew_ps,
       vin_mv, power_mw
   * - pd8
     - the pd bench on the PAM-8 variant, 0-7 clock pattern
     - idle_ua, wake_ns
   * - idle8, railoff8
     - the idle and railoff benches on the PAM-8 variant
     - power_mw, rail_pct; current_ua

The optical figures are computed by ``python3 -m bedpam.optics`` from the four
segment voltages. The eye centre is the middle of the sampling phases whose
vertical opening is within 5% of the widest, with samples grouped by the symbol
that was sent. The RLM follows IEEE Std 802.3, clause 120D.3.1.2, on the four
level means there. Note that the RLM of the whole-circuit benches carries the
correlation of the 125 MHz ripple on vdrv with the 127-symbol pattern, which
spans 6.35 ripple periods at 2.5 GBd and 4.96 at 3.2 GBd, so the ripple does
not average out of the four level means. Without the ripple, prbs and rate32
both read 0.9993 at tt on the extracted core (``signoff sim
signoff/bedpam.toml prbs rate32 --corner tt --at ripple=0``). The benches keep
their ripple. A symbol counts as an error when its level falls on the
wrong side of a threshold midway between adjacent level means. The swing is
100 (1 - max abs(V_seg - V_target) / vdrv) over the symbol centres and
segments, with vdrv taken at the pin at that instant. Rise and fall are the
worst 20-80% times of each segment, with thresholds from the DC rail.

The skew compares the MSB and LSB edges of the same symbol change whenever both
bits switch, in both arms, for like edges (0 to 3, 3 to 0) and opposite edges
(1 to 2, 2 to 1), and takes the largest of the mean differences. The ripple
figure is the peak-to-peak of the edge-by-edge time difference at half the DC
rail between the runs with and without ripple, per segment and edge direction.
