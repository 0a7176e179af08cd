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
     - 1.62 to 1.98 V, receivers, converters, bias, the drivers' stages 1
       and 2, and the coupling's enables
   * - vdrv
     - supply
     - 1.62 to 1.98 V, the drivers' stages 3 and 4 and the A/B coupling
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
at 1.98 V the IP draws at most 0.80 uA (railoff bench at ff_hot, see Results).

With no data at the pins (zero differential, the host's common mode or 0 V
from a host that is not powered) and pd low, every segment rests within
0.05% of a rail and the supplies draw at most 13.8 mW (ff_hot, idle bench;
14.8 mW at ff_rhigh_hot over the crossings of doc/crossings.rst).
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
  runs on a 1 mA tail mirrored 50 times from its 20 uA bias. The tail and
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
  stays on, so the lanes follow their inputs again within 41.3 ns after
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
  long enough for the lane's whole delay carries a one-symbol pulse whole. The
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

At tt the receivers come out with a gain of 4.45, a limit of 0.96 V and a
pole of 2.26 GHz, and the lanes with tau of 125 ps and i_up of 7.3 mA (MSB)
and 4.1 mA (LSB), fitted on the extracted core in the model bench's run named
below. The model writes no file that another bench reads. The model
bench runs the model and the transistors on the same PRBS7 stream with the
fixture's ripple, loads and sources, and prints both RLMs, their difference
and the ratio of the two runs' analysis times. The model15 bench repeats the
characterisation and runs the model alone on PRBS15 (32,767 symbols after the
8-symbol preamble, 13.1 us), with the stream played by a file source because
ngspice looks up a PWL source from its first point at every step.
``make model-check`` runs the model bench at one corner (CORNER, default tt),
on the extracted core or, with VIEW=sch, on the schematic.

The model's figures below come from the model and model15 benches of ``make
results`` at commit e9d148c (the run of doc/results.rst). The transistor RLM
is that of the extracted core with the receivers and bias on the schematic, on
the same stream, and the analysis times are ngspice's own, taken with eight
runs sharing the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - model RLM, PRBS7 (at least 0.92)
     - transistor RLM, PRBS7
     - difference (at most 0.02)
     - model RLM, PRBS15 (stretch, at least 0.92)
     - transistor PRBS7 analysis (s)
     - model PRBS7 analysis (s)
     - model PRBS15 analysis (s)
   * - tt
     - 0.9855
     - 0.9851
     - 0.00035
     - 0.9994
     - 30.1
     - 0.56
     - 37.8
   * - ss_cold
     - 0.9745
     - 0.9747
     - 0.00020
     - 0.9904
     - 30.5
     - 0.65
     - 28.6
   * - ff_hot
     - 0.9812
     - 0.9811
     - 0.00003
     - 0.9895
     - 29.0
     - 0.78
     - 42.8
   * - fs_low_hot
     - 0.9745
     - 0.9746
     - 0.00010
     - 0.9902
     - 31.5
     - 0.58
     - 31.6
   * - fs_hot_vdrv_high
     - 0.9804
     - 0.9801
     - 0.00031
     - 0.9896
     - 30.1
     - 0.61
     - 41.2
   * - ss_cold_vdrv_low
     - 0.9744
     - 0.9735
     - 0.00090
     - 0.9902
     - 30.4
     - 0.66
     - 30.6
   * - ss_cold_vdrv_high
     - 0.9800
     - 0.9803
     - 0.00030
     - 0.9897
     - 30.2
     - 0.57
     - 38.7

The model agrees with the transistors within 0.001 of RLM at every corner,
because both RLMs are set by full-swing segments and the ripple on vdrv,
which the model's pull-up passes to the segment as the final PMOS does. The
model's PRBS15 RLM is higher than its PRBS7 RLM because the ripple's
correlation with the 127-symbol pattern averages out over 32,767 symbols. A
PRBS15 run of the model takes 0.94 to 1.47 times the transistors' PRBS7 run,
against the aim of no more (doc/failures.rst).

.. figure:: plots/eye_model_prbs15.png

   Optical eye of the model on PRBS15 at tt, parameters from the extracted
   core at tt (``make plots`` at commit e80edbe).


Results
-------

Every whole-circuit figure below is simulated on the extracted core (Magic,
capacitance only, parallel fingers merged by bedpam.merge with their finger
counts), with the receivers and the bias as schematics. The loop bench keeps
the converter's schematic and adds the extracted wiring of its two loop nets
and output, and the dcop bench probes the schematic cells, because
capacitance-only extraction cannot move an operating point. The PAM-8 rows
are simulated on the variant's schematic. The corners are those of
signoff/bedpam.toml: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 100 C, low), which the specification
names, and four of the project's: fs_low_hot (fs, 1.62 V, 100 C, low), a
crossing that once missed the saturation margin; fs_hot_vdrv_high (fs, vdd
1.62 V, vdrv 1.98 V, 100 C) and ss_cold_vdrv_low (ss, vdd 1.98 V, vdrv
1.62 V, -40 C, high), the splits with the largest nominal skew with vdrv high
and with vdrv low out of the twelve of benches/crossings.toml; and
ss_cold_vdrv_high (ss, vdd 1.62 V, vdrv 1.98 V, -40 C, high), the split with
the largest sampled skew there.

.. include:: results.rst

Every row is met at every corner but two. The sampled skew at
ss_cold_vdrv_high is 33.95 ps against 30 ps, and stands in signoff/pending
after three recorded attempts (doc/failures.rst, Skew at the splits on the
extracted core). The stretch row rx_bandwidth is missed everywhere (1.87 to
2.63 GHz against 3 GHz; doc/failures.rst, Receiver bandwidth). The locked
skew row, sampled at tt, reads 14.9 ps. The total power, judged at tt alone,
is 17.7 mW against the 18 mW row and the plan's 15 mW aim; the prbs bench
prints it at every corner: 12.8 mW at ss_cold, 24.3 mW at ff_hot, 15.2 mW at
fs_low_hot, 22.2 mW at fs_hot_vdrv_high, 15.5 mW at ss_cold_vdrv_low and
20.5 mW at ss_cold_vdrv_high (the same run). The feedback loop's phase margin
is at least 59.7 degrees (ss_cold_vdrv_low), against the row's 45 degrees
and the plan's 60.

The plan's budget for the skew (design review, L9) is missed at the splits:
the nominal skew reaches 13.4 to 16.5 ps there against 12 ps, and the all-on
sigma at the cold corners 4.6 to 4.7 ps against 3.5 ps (``make crossings``,
doc/crossings.rst). The ripple displacement is at most 11.3 ps at the
corners above and 11.9 ps over the crossings, against the 18 ps budget.

Skew on both views
~~~~~~~~~~~~~~~~~~

spice/core.spice carries the drawn core's wiring as capacitors taken net by
net from its extraction, so the schematic view stands for the drawn core. The
extracted figures are those of doc/results.rst; the schematic figures come
from ``signoff sim signoff/bedpam.toml prbs skew --schematic --samples 0``
and ``signoff sim signoff/bedpam.toml skew --schematic`` at commit
b189252, where the core, the receivers and the bias are all schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_low_hot
     - fs_hot_vdrv_high
     - ss_cold_vdrv_low
     - ss_cold_vdrv_high
   * - skew without mismatch (ps), extracted
     - 2.2
     - 4.0
     - 2.2
     - 5.1
     - 13.7
     - 16.5
     - 13.4
   * - skew without mismatch (ps), schematic
     - 4.7
     - 5.1
     - 4.0
     - 7.8
     - 15.7
     - 14.4
     - 13.9
   * - skew, mean + 3 sigma of 30 samples (ps, limit 30), extracted
     - 14.9
     - 23.9
     - 15.4
     - 24.5
     - 29.7
     - 28.1
     - 33.95 (missed)
   * - skew, mean + 3 sigma of 30 samples (ps, limit 30), schematic
     - 16.7
     - 22.0
     - 17.0
     - 27.3
     - 32.6 (missed)
     - 24.7
     - 33.6 (missed)
   * - worst 20-80% rise (ps), extracted
     - 48.1
     - 75.1
     - 39.3
     - 53.1
     - 41.5
     - 75.7
     - 44.7
   * - worst 20-80% rise (ps), schematic
     - 51.3
     - 78.6
     - 42.4
     - 56.3
     - 44.4
     - 79.3
     - 47.9
   * - worst 20-80% fall (ps), extracted
     - 39.2
     - 45.5
     - 36.3
     - 52.4
     - 44.9
     - 44.7
     - 36.3
   * - worst 20-80% fall (ps), schematic
     - 41.1
     - 47.5
     - 38.1
     - 54.2
     - 46.6
     - 46.8
     - 37.9

The nominal skew agrees within 2.7 ps between the views at every corner, and
each corner's worst rise and fall within 8% (the schematic slower). With
mismatch the locked row at tt holds on both views (14.9 ps extracted,
16.7 ps schematic). The project row at the other corners is missed at
ss_cold_vdrv_high on both views, and on the schematic at fs_hot_vdrv_high as
well (32.6 ps, against 29.7 ps extracted); both stand in signoff/pending.

Electrical and optical skew
~~~~~~~~~~~~~~~~~~~~~~~~~~~

skew_a_ps and skew_b_ps in the table above are the electrical skew of each
arm on the skew pattern, nominal devices: the largest mean MSB-minus-LSB delay
over the 0-3, 3-0, 1-2 and 2-1 changes, taken at half the rail. optics_skew_ps
is the skew that ``make optics`` prints for the same push-pull pair on PRBS7:
the mean delays of the two bits of an arm over all their edges, the larger
arm. At equal supplies the two agree within 4 ps. At the splits the arms read
11.8 to 16.5 ps while the optics reads 1.1 to 2.2 ps, because the split's
rise-minus-fall delay (dcd_ps, up to 15 ps) moves the 1-2 and 2-1 changes in
opposite directions, and the mean over all edges cancels it. The optical eye
sees the electrical figure: at a 1-2 change the MSB and LSB segments switch
that far apart.

Pre-shoot
~~~~~~~~~

Just before a segment switches it moves the other way, past its rail,
because the final inverter's gate-drain capacitance couples its input edge to
the segment (preshoot_mv above). The largest is 99.8 mV at ss_cold_vdrv_low
(6.2% of vdrv) and 91.3 mV at ss_cold (5.6%), against the plan's aim of 5%;
at tt it is 60 mV (3.3%), and at the hot corners and with vdrv high 20.8 to
58.7 mV. ``make crossings`` gives it at every crossing, up to 99.8 mV.

Mismatch by block
~~~~~~~~~~~~~~~~~

``make mismatch`` splits the skew's mismatch by block on the schematic view:
30 fixed-seed samples with every block's mismatch on, and 30 for each block
with every other cell's mismatch off (doc/mismatch_tt.rst,
doc/mismatch_ss_cold.rst, doc/mismatch_ss_cold_vdrv_high.rst and
doc/mismatch_fs_hot_vdrv_high.rst, commits given in each). The converter
(cml2cmos) holds half or more of the all-on variance everywhere:

.. list-table::
   :header-rows: 1

   * - Corner
     - all-on sigma (ps)
     - mean + 3 sigma (ps)
     - cml_rx (%)
     - cml2cmos (%)
     - segdrv (%)
     - coupling (%)
     - bias (%)
     - correlation of the blocks' sum with the all-on samples (shuffled)
   * - tt
     - 2.79
     - 16.73
     - 17.2
     - 62.8
     - 15.4
     - 2.1
     - 1.0
     - 0.74 (0.07)
   * - ss_cold
     - 4.00
     - 21.97
     - 15.8
     - 68.9
     - 18.1
     - 3.1
     - 2.4
     - 0.76 (-0.30)
   * - ss_cold_vdrv_high
     - 4.49
     - 33.61
     - 9.1
     - 53.9
     - 21.2
     - 4.2
     - 1.9
     - 0.62 (-0.10)
   * - fs_hot_vdrv_high
     - 3.99
     - 32.55
     - 16.8
     - 50.0
     - 13.3
     - 3.4
     - 0.2
     - 0.70 (0.20)

The plan's all-on budget of 3.5 ps holds at tt and is missed at the other
three. The blocks' sum follows the all-on samples with a correlation of 0.62
to 0.76, against -0.30 to 0.20 with each block's samples shuffled, so each
block's run keeps most of its all-on draws; the skew is the largest of
several absolute differences, so the blocks' shares need not add to 100%.

Crossings
~~~~~~~~~

Every bench, the PAM-8 variant's included, was also run once at 25 crossings
of process, supply, temperature and resistor spread, and the skew's 30
samples at fourteen of them (``make crossings`` at commit 55c5b75,
doc/crossings.rst). Every row holds at every crossing without mismatch. With
mismatch the skew exceeds 30 ps at ss_cold_vdrv_high (33.95 ps) and
sf_cold_vdrv_high (30.53 ps), both in signoff/pending. On the schematic the
sampled skew also exceeds 30 ps at the vdrv-high split (vdd 1.62 V, vdrv
1.98 V) at 27 C and at 100 C, worst with ss transistors at 100 C, which the
crossings do not include (doc/failures.rst, Sampled skew at the vdrv-high
splits, and signoff/pending).

The core alone (signoff/core.toml, ``signoff sim signoff/core.toml lanes`` at
commit f28e90b) gives its slowest segment edge as 39.5, 58.3 and 33.2 ps at
tt, ss_cold and ff_hot, against 120 ps. signoff/core.toml also holds the
drawn core to zero DRC errors (the kit's KLayout deck and Magic's rules) and
an LVS match, and its planted layout fault (arm B's converter inputs crossed
back) is caught by LVS.

.. figure:: plots/eye_tt.png

   Optical eye of the PRBS7 run at tt (tt_1v8 of ``make plots`` at commit
   e80edbe), extracted core.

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
   (``make plots`` at commit e80edbe).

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

The variant's rows (pam8_function, pam8_step_ratio, pam8_rise, pam8_fall,
pam8_vin, pam8_pd_current, pam8_pd_wake, pam8_idle_power, pam8_idle_rail and
pam8_rail_off) hold at every corner of signoff/bedpam.toml (doc/results.rst,
on the schematic) and at all 25 crossings (doc/crossings.rst). The idle power
is bounded at 27 mW, 1.5 times the PAM-4 row, for the third bit's receiver and
lanes. The prbs8 bench also prints, with no row, the largest bit-to-bit skew
in an arm on PRBS7 (0.8 ps at tt, at most 2.8 ps over the corners), the
segment swing (at least 98.96%) and the total power, 19.5 mW at tt, 13.9 mW
at ss_cold and 27.7 mW at ff_hot (the same ``make results`` run). No row
bounds the variant's power while it sends data.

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
