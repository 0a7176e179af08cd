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
     - skew bench, row skew (30 mismatch samples at tt), row skew_split (the
       two split corners) and the skew without mismatch at every crossing in
       doc/crossings.rst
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
       attempts). The split skew is still over the limit.
     - project row skew_split at the two worst split corners, and
       doc/crossings.rst; open in signoff/pending
   * - R8
     - A locked row with samples runs them at tt alone, and an added corner
       does not extend it, so a split corner alone would never be sampled.
     - high
     - A project row, skew_split, with 30 samples and statistic 3sigma at
       the two worst split corners.
     - signoff/bedpam.toml, row skew_split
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
     - Not met. Body bias reaches the PMOS alone and cannot follow both sf
       and fs. The taper retune brought no cure (doc/failures.rst).
     - row skew_split, open in signoff/pending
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
     - vdrv must be up whenever vdd is, stated in the datasheet as a supply
       sequence. No bench covers it.
     - datasheet, operating conditions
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
