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
       loop nets and of the converter's output.
     - benches/loop.py and benches/dcop.py, rows stability and
       saturation_margin
   * - R11
     - Once the decks simulate the extracted core, spice/core.spice feeds LVS
       alone, so a circuit fault planted there is no longer simulated.
     - high
     - The arm-B slip moved into layout/core.tcl as the layout fault, and the
       circuit fault sits in cml_rx, which stays schematic.
     - faults of signoff/core.toml (lvs) and signoff/bedpam.toml
       (saturation_margin)
   * - R12
     - Magic extracts every finger as a device, which makes the whole circuit
       about 3.2 times heavier, and the splits, samples and extracted core
       together would pass 30 minutes of CI.
     - medium
     - Sign-off on the extraction with parallel fingers merged
       (bedpam.merge, the extracted key), samples at tt and the two worst
       splits only, and a shorter pd bench.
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
