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
     - segdrv_lsb is segdrv_msb scaled by 0.58 stage by stage. Lanes are in
       the order A-MSB, A-LSB, B-MSB, B-LSB with equal receiver trunks.
     - skew bench, row skew, 30 mismatch samples at every corner
   * - R4
     - A configuration of kind models runs no DRC, LVS or extraction, so a
       drawn core with a DRC error or a swapped net could still sign off.
     - high
     - The drawn core gets its own configuration of kind analog with locked
       limits.
     - pending row core (the core is not drawn yet)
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
       it is still open, see signoff/pending
