.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=====================================
ADC Input Filter, Design Review Table
=====================================

1 First review of the plan
==========================

The plan was reviewed before design work by working concrete cases through it. The table below lists each finding with its failing case, severity, fix and the test or run that covers it. "Open" means that the run exists but the figure is not met yet, and the row stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Quiescent Z error of CCII2 through Rin gives 35 mV of offset at three sigma.
     - Serious
     - DC servo integrates IN - OUT into n1, Rin is the small resistor.
     - offset bench, 30 samples, both ranges, three levels. Block run ccii_z_* prints the Z idle error (nominal only, no mismatch draw yet).
   * - 2
     - Z current noise of CCII2 through Rin exceeds the noise limit.
     - Serious
     - Rin : R2 = 4 : 15 with C1 = C1' = 3 C2.
     - noise bench at every corner and three levels. The share of the CCII2 output devices is not printed yet.
   * - 3
     - Parasitics that do not follow the units move the cutoff, and a narrow TG adds 7 % to R.
     - Serious
     - Larger units, banks with a tap count for each range, TG variation under 1 % of its resistor.
     - ac bench at three levels in both ranges at every corner, with fc_ratio_mid. Open: the cutoff moves 14 % across levels at tt, and the rescaled Rin makes the TG variation about 2 % of it.
   * - 4
     - CCII2 loses phase margin in the 1 MHz range.
     - Moderate
     - Capacitors double and resistors rise by five; a 5 kOhm zero resistor in each Miller network.
     - stability bench, CCII2 opened at XS, both ranges, every corner.
   * - 5
     - Z of CCII2 copies the Miller and XS currents into n1 and raises Q.
     - Serious
     - Matching balance networks on n1 and n2 keep C1 = C1' = 3 C2.
     - Block run ccii_zcopy (Iz/(jw Vx) less the counted C1', 150 to 210 fF after Z's own load at tt, against 20 fF: open). ac bench.
   * - 6
     - Z output conductance collapses 0.3 V from a rail and lowers R2.
     - Serious
     - Cascoded output and replica pairs.
     - Block runs ccii_z_ss_cold and ccii_z_ff_hot. Open: 8.7 kOhm at 0.3 V at ss_cold against 100 R2.
   * - 7
     - Steps undershoot past the window edge.
     - Serious
     - X and Z swing to 0.2 V from either rail.
     - settle10 and settle1 end steps at both window edges and print edge_min_v and edge_max_v.
   * - 8
     - Returning to the 1 MHz range rejoins units that hold an old voltage.
     - Serious
     - READY covers the rejoin and the servo's new settling.
     - function bench switches to the 1 MHz range after the input has crossed the window and prints recover_us. READY is not built yet.
   * - 9
     - Input-stage gm doubles mid-window and costs phase margin or cutoff.
     - Serious
     - Constant-gm Y stage with a tail switch, and the diverted tail returned to the folds so the class-AB current stays fixed.
     - stability and ac benches at three levels in both ranges at every corner.
   * - 10
     - READY rises while the filter is unbiased.
     - Moderate
     - BIAS_OK holds range_ctrl in reset, and the level shifter comes up in the 1 MHz range without VDDL.
     - Block run lvlshift_corner (power-up with VDDL at 0 V). BIAS_OK and range_ctrl are not built yet.
   * - 11
     - The level shifter's worst case lies between the corners.
     - Moderate
     - Current-limited pull-ups.
     - Block run lvlshift_corner at ss, -40 C, VDD 3.6 V, VDDL 1.08 V.

2 Second review of the plan
===========================

A second reading of the plan gave four more cases. Each one held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With CCII2's X offset below Y and IN at 0 V, the Z replica holds n1 at VSS, and a later step cannot release it.
     - Serious
     - Cut off the Z pair while X is against a rail.
     - Block run latch_rail (tt, 1 MHz range, CCII2 offset forced to -5 mV from VSS and +5 mV from VDD): OUT followed both steps, so no latch was seen there. The row from both rails in both ranges with three-sigma offsets is listed as pending.
   * - 13
     - The servo removes conveyor gain errors with a 100 us tail that a short record cannot see.
     - Serious
     - Final value from the servo-settled operating point at the new input.
     - settle10 and settle1 take each final value from an operating point at that input. Settling with mismatch samples is not run yet.
   * - 14
     - A READY count sized at the slowest CLK ends too early at the fastest.
     - Moderate
     - Size the count at the fastest CLK from the slowest servo with three-sigma mismatch.
     - Not built yet (range_ctrl).
   * - 15
     - READY stays high for two or three cycles after RANGE_SEL changes.
     - Serious
     - Force READY low while RANGE_SEL differs from the applied RANGE.
     - Not built yet (range_ctrl). The logic bench must poll READY on the next cycle.
