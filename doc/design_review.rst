Design review
=============

The architecture was reviewed before design work by reading and hand calculation
from the kit's model cards and timing tables, and later cases were added from a
second reading of the plan. Nothing in this table was found by simulation. Every
finding was fixed in the plan without easing a limit. The last column names the
bench or row that now covers the case, or the pending row where that bench is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A segment-driver taper on vdrv (3 to 4 stages, 260 to 400 ps at ss,
       1.62 V, -40 C) moves its edges by 31 to 55 ps p-p under 100 mV of
       ripple, at 12 to 15% delay change per 100 mV, against 25 ps.
     - high
     - The taper runs on vdd. Only the final inverter is on vdrv, with at
       most 80 ps of delay at ss_cold.
     - ripple bench, row supply_edge, every corner
   * - R2
     - With the receiver's output common mode near vdd - 0.23 V, the
       converter's mirror diode side leaves saturation at ss_cold and the
       output side goes into triode at ff_hot.
     - high
     - The receiver's output common mode is set near vdd - 0.5 V, and the
       converter's pair and mirror are sized for 50 mV of saturation margin.
     - dcop bench, row saturation_margin, every corner. The case held at one
       crossing (dcop bench on the schematic at fs, resistors low, 1.62 V,
       100 C: 36 mV), which was mended
       by a wider mirror
   * - R3
     - One driver cell for both loads makes the LSB 13 to 14 ps early at
       ss_cold, so mean plus 3 sigma reaches 31.5 ps. The lane order
       A-MSB, A-LSB, B-LSB, B-MSB also lengthened the MSB receiver trunk.
     - high
     - segdrv_lsb is sized to its own load, first at 0.58 of segdrv_msb stage
       by stage and then resized on the extracted core, whose wiring does not
       scale with the devices. Lanes are in the order A-MSB, A-LSB, B-MSB,
       B-LSB with equal receiver trunks.
     - skew bench, row skew (30 mismatch samples at tt), row skew_corners
       (30 samples at every other corner, the two split corners among them)
       and the skew without mismatch at every crossing in doc/crossings.rst
   * - R4
     - A configuration of kind models runs no DRC, LVS or extraction, so a
       drawn core with a DRC error or a swapped net could still sign off.
     - high
     - The drawn core gets its own configuration of kind analog with locked
       limits.
     - signoff/core.toml (DRC, LVS, extraction and the core_edges row) and
       its planted layout fault, tests/faults/arm_b_unswapped_layout.patch
   * - R5
     - A minimal first driver stage gives 4 to 6 ps of delay sigma per lane,
       so the MSB-minus-LSB sigma is 6 to 9 ps against a 6 ps budget.
     - medium
     - Sigma budget per block (receiver 2 ps, converter 3 ps, driver 2 ps),
       with the first taper stage sized for mismatch.
     - skew bench with mismatch samples, row skew
   * - R6
     - Receiver gain falls about 45% from ss_cold to ff_hot, and a 300 mV
       open-circuit source gives only 136 to 143 mV at the pins with low
       termination resistance.
     - medium
     - Gain of at least 3 at ff_hot and at ss with low resistors. The source
       is 330 mV p-p open circuit, and the pin amplitude is printed.
     - prbs bench, rows function, full_swing and vin, every corner
   * - R7
     - A swing figure taken as the smallest distance from a rail reads near
       0% when the circuit works and does not drop for a stuck segment.
     - medium
     - The swing is 100 (1 - max abs(V_seg - V_target) / vdrv) at the
       symbol centres.
     - tests/test_optics.py (half-swing and stuck segments), row full_swing
   * - S1
     - The skew bench compared only like edges, so a lane whose rising edge
       is 40 ps later than its falling edge passes, while symbol 1 to 2
       (MSB rising, LSB falling) switches the two segments 40 ps apart.
     - high
     - The skew pattern holds 0-3, 3-0, 1-2 and 2-1 changes, and the MSB
       and LSB edges of the same symbol change are compared whatever their
       directions. Each lane's rise-versus-fall delay difference is budgeted
       at 8 ps inside the 30 ps.
     - skew bench, row skew; tests/test_edges.py
       (test_rise_fall_delay_difference_shows). The case held for the first
       converter (row at 35.9 ps in the sign-off run on the schematic) and was
       mended in the converter, see doc/failures.rst. With vdd and vdrv split
       it is still open (S2)
   * - S2
     - With vdd at 1.62 V and vdrv at 1.98 V at ss and -40 C, the final
       inverter's input swings to vdd while its trip point follows vdrv, so
       its rise and fall delays part and the skew reads 69 ps at mean plus
       3 sigma of 30 samples, against 30 ps.
     - high
     - The n-wells of the PMOS devices in the output's rising path sit on
       vdrv, and the final-gate edge is sharpened (doc/failures.rst, three
       attempts). That left the split skew over the limit. The revised lane
       (L1 to L10 below) still misses 30 ps with vdd 1.62 V and vdrv 1.98 V
       at ss -40 C, and on the schematic at 27 C and 100 C.
     - project row skew_corners at every corner beside tt, the two split
       corners among them, and doc/crossings.rst. No row or crossing runs
       the vdrv-high split at 27 C, or at 100 C with ss transistors
       (signoff/pending)
   * - R8
     - A locked row with samples runs them at tt alone, and an added corner
       does not extend it, so a split corner alone would never be sampled.
     - high
     - A project row, first skew_split at the two worst split corners and
       now skew_corners at every corner beside tt, with 30 samples and
       statistic 3sigma.
     - signoff/bedpam.toml, row skew_corners
   * - R9
     - MSB and LSB lanes share the sign of their rise-versus-fall
       difference, which adds in full to the 1-2 and 2-1 changes, so an
       8 ps budget per lane does not fit the 30 ps row.
     - high
     - Systematic skew of at most 15 ps at every corner and crossing, which
       leaves 15 ps for 3 sigma.
     - skew bench at every crossing, doc/crossings.rst. The budget is missed
       at the sf and fs crossings and at the splits (listed there)
   * - R10
     - The extracted core is flat, so the loop bench has no resistor to
       break and the dcop bench cannot find its devices by hierarchical name.
     - high
     - Both benches stay on the schematic cells, with the reason written
       beside them. The loop bench adds the extracted capacitance of its two
       loop nets and of the converter's output. The model is characterised
       on the whole circuit, so each lane is driven by its receiver and
       loaded by its segment.
     - benches/loop.py and benches/dcop.py, rows stability and
       saturation_margin; the model bench (benches/model.py), row
       model_agreement at every corner
   * - R11
     - Once the decks simulate the extracted core, spice/core.spice feeds LVS
       alone, so a circuit fault planted there is no longer simulated.
     - high
     - The arm-B slip moved into layout/core.tcl as the layout fault, and both
       circuit faults sit in cml_rx, which stays schematic. The model's fault
       (one load resistor at twice its length) reaches the model through
       its characterisation.
     - faults of signoff/core.toml (lvs) and signoff/bedpam.toml
       (saturation_margin, and model_rlm for the model's fault, caught at
       all six corners in CI)
   * - R12
     - Magic extracts every finger as a device, which makes the whole circuit
       about 3.2 times heavier, and the splits, samples and extracted core
       together would pass 30 minutes of CI.
     - medium
     - Sign-off on the extraction with parallel fingers merged
       (bedpam.merge, the extracted key), samples at tt and the two worst
       splits only, and a shorter pd bench. The model's PRBS15 run plays its
       stream from a file source with a step of up to 80 ps, yet still takes
       1.8 to 3.3 times a transistor PRBS7 run (doc/failures.rst).
     - the CI time in the closing record of each change

Review of the split-supply fix
------------------------------

The first fix for S2 (n-wells of the rising-path PMOS on vdrv, without the
later taper changes) was given with the specification and the plan to a
reviewer with no part in it, who ran the benches on its netlists at the
splits (schematic, build/review_run). What it showed:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - 30 mismatch samples at four splits give 36.4 to 43.9 ps at mean plus
       3 sigma (sf, -40 C and ff, 100 C with vdrv high; fs at both
       temperatures with vdrv low), with sigma up to 6.7 ps.
     - high
     - Not met by that fix. Body bias reaches the PMOS alone and cannot
       follow both sf and fs, and the taper retune brought no cure
       (doc/failures.rst). The revised lane (L1 to L10) meets the row.
     - row skew_corners at the split corners, doc/crossings.rst
   * - F2
     - The nominal systematic skew passes the 15 ps budget at five splits
       (up to 23.4 ps).
     - high
     - As F1.
     - doc/crossings.rst
   * - F3
     - The loop bench stops with "unexpected cml2cmos ports vdrv".
     - medium
     - The bench maps the new port.
     - row stability
   * - F4
     - With vdrv at 0 V and vdd up, the source-to-well junctions of the
       tracked PMOS devices conduct 91 mA at tt (120 mA at ff, 100 C), a
       latch-up trigger.
     - high
     - First a supply sequence in the datasheet. The revised lane puts every
       n-well on its own PMOS's source rail, so no sequence is needed.
     - railoff bench, row rail_off, every corner
   * - F5
     - With pd high and vdrv above vdd at ff and fs, 100 C, the idle current
       is 45 to 50 uA, against 10 uA, because the final PMOS leaks with
       0.36 V of gate drive. The first cut had the same fault.
     - medium
     - A high-threshold final PMOS, 1.2 times wider (3.6 and 4.0 uA there
       on the schematic).
     - row pd_current at the split corners, doc/crossings.rst

The reviewer also found these to hold on the schematic: the ripple figure at
all 14 corners and splits (at most 9.4 ps), the power-down current with vdd
above vdrv (at most 1.3 uA), the junction current of the forward-biased wells
at 100 C (about 0.1 uA per device), the wake-up at seven splits (at most
39.4 ns) and the PRBS7 run at six splits (no symbol errors, RLM at least
0.974). It did not check the extracted view, the skew samples at the other
eight splits, vdrv left floating, or the n-well's resistance under switching
current.

PAM-8 variant
-------------

The plan of the PAM-8 variant was given, with the specification, to a
reviewer that had no part in it. It read the plan and the landed PAM-4
netlists and simulated lane benches of the scaled drivers at ss_cold,
fs_low_hot, ff_hot and both supply splits at ss and -40 C, a nine-output bias
with pd high at ff and 100 C, and a 120 ns wake-up at ss_cold, all on the
schematic. The optics, the pattern coverage and the CPU estimate were worked
in Python and by hand. The plan was fixed before the variant was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Scaling each driver by its segment load alone leaves out the 30 fF
       output wire, so the 223 um driver carries 24% more load per unit of
       drive than the MSB driver. At ss_cold its rise is 61.2 ps and it
       switches 16.7 ps after the 849 um lane.
     - medium
     - The drivers are scaled by segment load plus wire over 257.6 fF
       (0.892, 0.565, 0.406), which gave 52 ps rises and 6.6 ps between the
       lanes in the reviewer's run.
     - rows pam8_rise and pam8_fall, every corner
   * - P2
     - A stop at 56 ns leaves the last symbols' eye centres (up to 0.8 ns
       after their start at ss_cold) outside the run.
     - medium
     - The run stops at 57.5 ns, and the optics searches 0 to 4 unit
       intervals of latency.
     - prbs8 bench
   * - P3
     - The step-ratio budget leaves out the ripple and swing errors. Ripple
       alone moves the ideal 0.957 to between 0.917 and 0.965 with the
       pattern's phase, and an MSB swing 2% short gives 0.891.
     - low
     - Budget 0.04 for ripple and every lane at full swing, lengths passed
       as exact integers.
     - row pam8_step_ratio, an optics test with a 1% short swing
   * - P4
     - Plain scaling puts fingers under the kit's 0.42 um minimum width
       (0.34 um in the 223 um driver's first NMOS).
     - low
     - Finger counts chosen so every finger is at least 0.42 um wide.
     - the netlists of segdrv8_msb, segdrv8_mid, segdrv8_lsb
   * - P5
     - bias8 is a new cell whose mirror gate drives ten devices, yet the
       plan gave the variant no power-down or pin rows.
     - low
     - Rows on the variant's idle current, wake-up and pin amplitude at
       every corner.
     - rows pam8_pd_current, pam8_pd_wake, pam8_vin
   * - P6
     - Rise and fall delays of every lane part by 34.5 to 44.8 ps at fs,
       1.62 V, 100 C, so a 4-to-3 change briefly dips to level 0.
     - low
     - No circuit fix. The segments settle by the eye centre, and the
       optics prints the variant's lane skew beside its rows.
     - prbs8.skew_ps, printed without a row

Checked by the reviewer and found to hold: the lengths and their step ratio
(0.957 from 1.62 to 1.98 V), the loads and scale factors, the three-bit Gray
coding and its complement on arm B, the pattern coverage (every symbol 15 or
16 times, all 64 changes), settling to within 0.06% of the rail by the eye
centre, the receiver headroom, the bias currents, and the CPU time (about
99 s a corner). Not checked: saturation margins, the feedback loop's
stability, mismatch, the sf corners, power, and the ripple's edge
displacement.

Lane timing revision
--------------------

The drawn core's review measured the two causes of the skew (each lane's
rise-versus-fall delay difference, and mismatch) and revised the lane: the
crossing to vdrv at stage 3, arms A and B of a bit cross-coupled at stage 3,
every n-well on its own source rail, and mismatch area where it is spent. One
reviewer read that plan with the specification and the landed netlists, worked
by hand and confirmed L8 and L10 with nominal runs. L6 was read from the model
bench's fitted parameters and L7 from a run of the skew row on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With vdd at 0 V and vdrv at 1.98 V, pd follows vdd low, so a
       coupling cut by pd alone stays on. Every stage-3 node sits high and
       the coupling pulls against stage 3, about 13 mA from vdrv.
     - high
     - The coupling's footer is gated by a NAND on vdd, which is low
       whenever vdd is absent.
     - railoff bench, row rail_off, every corner
   * - L2
     - Receiver bandwidth bought with tail current would cost about 2.9 mW
       and take the total to about 18.3 mW.
     - medium
     - Receiver matching by area only. Power aim 15 mW at tt.
     - row power at tt, prbs.power_mw at every corner
   * - L3
     - Area only on the receiver and converter leaves the drivers' 3.3 ps
       at ss_cold, and a five times larger receiver pair slows its pole.
     - medium
     - Stage 1 of the drivers joins the area plan, each block gets a sigma,
       and the receiver's output capacitance is budgeted.
     - row skew_corners, ``make mismatch``
   * - L4
     - 30 skew samples at every corner would take about 20 minutes of CI
       with every finger extracted.
     - medium
     - The merged extraction stays, about 12 s a sample.
     - CI time in the record of each landing
   * - L5
     - With vdd at 1.62 V and vdrv at 1.98 V the stage-3 PMOS keeps 0.36 V
       of gate drive while it should be off, so it conducts at hot corners.
     - medium
     - Its static current is measured and counted. The coupling corrects
       the crossing's rise-versus-fall difference.
     - prbs.power_mw and pd.idle_ua at both split corners
   * - L6
     - The receiver's fitted pole is 1.24 to 1.50 GHz, against the 3 GHz
       budget, so every offset ahead of the converter costs 0.96 ps per mV.
     - medium
     - Less capacitance at the receiver output before more current.
     - stretch row rx_bandwidth, row skew_corners
   * - L7
     - The schematic view had lost the core's wiring, so its lanes parted by
       16 ps and the skew row read 38.9 ps there against 28.5 ps extracted.
     - high
     - The core's SPICE level carries wire loads taken net by net from the
       extraction.
     - skew row run on both views at tt and the split corners
   * - L8
     - The revised lane's worst splits moved to vdrv low, which the split
       corners did not sample.
     - high
     - Split corners chosen again from all twelve splits, one with vdrv high
       and one with vdrv low. Stage 3's NMOS centres the split duty cycle.
     - corners fs_hot_vdrv_high and ss_cold_vdrv_low (chosen nominally on
       the extracted core), and ss_cold_vdrv_high, the split with the
       largest sampled skew in ``make crossings``; row skew_corners, missed
       at ss_cold_vdrv_high and open in signoff/pending
   * - L9
     - A 15 ps nominal budget with 16 ps^2 of block variance adds to about
       36 ps, because the sampled figure is about nominal plus 4.3 sigma.
     - high
     - Nominal skew within 12 ps and all-on sigma within 3.5 ps. On the
       drawn core both are missed at the splits (nominal up to 16.5 ps,
       sigma up to 4.7 ps, see M4 and signoff/pending).
     - row skew_corners, ``make crossings``, ``make mismatch``
   * - L10
     - With no data at the pins both stage-3 nodes of a bit sit high and full
       coupling inverters pull against stage 3, 16 mA from vdrv at tt.
     - medium
     - Footer gated by a NAND of the two arms' stage-1 nodes.
     - idle bench, rows idle_power and idle_rail, every corner

Review of the revised lane
--------------------------

The lane as built on the schematic was given, with the specification and the
plan, to a reviewer with no part in it. Its departures from the plan were
listed for it: the coupling at 1.25 times stage 3, an 18 uA bleed in the
converter that set the idle output low, the LSB lanes at 5/8 of the MSB's
fingers, the converter without vdrv, and a 60 um receiver trunk. It simulated
the schematic at tt, fs_low_hot and the 25 crossings of
benches/crossings.toml, in its own run folders. The fixes were made before the
core was redrawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Pins pulled to 0 V by a host that is not powered, pd low: both
       receivers turn off, every converter sees both inputs at vdd, the
       bleed no longer sets its output, both stage-3 nodes of a bit go low
       and the coupling's pull-ups fight stage 3. 38.7 mW at ff_hot.
     - high
     - The coupling's pull-ups sit under a header cut by a NOR of the two
       stage-1 nodes, so the coupling conducts only while the arms disagree.
       The bleed was then removed. 13.3 mW at worst over 26 corners.
     - idle bench with the pins at 1.2 V and at 0 V, rows idle_power and
       idle_rail, every corner
   * - M2
     - Feedback-inverter phase margin 52.4 degrees at ss, 1.98 V, -40 C,
       vdrv 1.62 V, against the 60 degree budget (row 45). The bleed moved
       the inverter's operating point.
     - medium
     - The bleed was removed (see M1). A capacitor across the feedback
       resistor restored the margin but raised the skew sigma from 3.6 to
       4.3 ps, so it was not kept. On the extracted core the margin is
       59.7 degrees at ss_cold_vdrv_low, short of the budget by 0.3 degree
       (row stability at 45 degrees met).
     - loop bench, row stability, every corner
   * - M3
     - Receiver bandwidth 2.45 GHz at tt and 2.07 to 2.08 GHz at ss_cold and
       ff hot with resistors high, against the 3 GHz budget.
     - medium
     - Not met. The enlarged receiver pair (for matching) and the converter
       pairs set it, and a smaller converter pair that reached 2.9 GHz
       raised the sampled skew. The skew rows hold with the bandwidth as it
       is.
     - stretch row rx_bandwidth, every corner
   * - M4
     - All-on skew sigma 3.68 ps at ff, 100 C, vdd 1.62 V, vdrv 1.98 V
       against the 3.5 ps budget.
     - low
     - Recorded against the budget. On the drawn core the sigma reaches 4.6
       to 4.7 ps at the cold corners, and mean plus 3 sigma passes 27 ps at
       six splits and 30 ps at ss_cold_vdrv_high and sf_cold_vdrv_high
       (``make crossings``); the converter holds 54 to 69% of the variance
       (``make mismatch`` at tt, ss_cold and ss_cold_vdrv_high). Open in
       signoff/pending.
     - row skew_corners (corner ss_cold_vdrv_high), ``make crossings``,
       ``make mismatch``
   * - M5
     - Rise 67.6 to 68.7 ps at ss_cold against a 60 ps aim, fall 38 ps, and
       pre-shoot of 98 to 107 mV (6.1 to 6.6% of vdrv) against the 5% aim.
     - low
     - Recorded. A smaller final stage did not reduce the pre-shoot and
       slowed the rise.
     - prbs.rise_ps and prbs.preshoot_mv at every corner
   * - M6
     - The sampled split row listed fs_hot_vdrv_high and sf_cold_vdrv_high
       only, not the worst nominal split (vdrv low) nor the other corners.
     - low
     - Row skew_corners samples every corner of the configuration beside
       tt, with a vdrv-low split (ss_cold_vdrv_low on the extracted core)
       as a corner.
     - row skew_corners
   * - M7
     - Power 15.18 mW at tt against the 15 mW aim.
     - low
     - Recorded. The revised lane drew 14.8 mW on the schematic of that
       review; the drawn core, with its wiring and the larger stage 1,
       draws 17.7 mW at tt extracted (aim missed, row power at 18 mW met).
     - row power at tt

The reviewer also found these to hold on the schematic: nominal skew at
27 corners (at most 11.6 ps), no lane latched in 60 samples at fs and ff,
100 C, vdrv high, the converter's dead band with the bleed (4.4 sigma),
current with a rail off (at most 0.79 uA), power-down current and wake-up,
saturation margin (at least 88.7 mV), ripple displacement (at most 8.4 ps)
and the PRBS7 figures at five corners. Not checked: the extracted view, floating
pins, supply ramps, the 3.2 GBd row, the model and PAM-8.
