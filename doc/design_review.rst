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
     - DC servo integrates the voltage across Rin into n1, Rin is the small resistor.
     - offset bench, 30 samples, both ranges, three levels. In the clean-clone sign-off run of this revision, on the extracted ccii, the rows are met at tt: -11.0 mV to +10.1 mV at three sigma in the 10 MHz range and -11.2 mV to +9.8 mV in the 1 MHz range, with no sample on the servo's clamp.
   * - 2
     - Z current noise of CCII2 through Rin exceeds the noise limit.
     - Serious
     - Rin : R2 = 4 : 15 with C1 = C1' = 3 C2.
     - noise bench at every corner and three levels. The share of the CCII2 output devices is not printed yet.
   * - 3
     - Parasitics that do not follow the units move the cutoff, and a narrow TG adds 7 % to R.
     - Serious
     - Larger units, banks with a tap count for each range, TG variation under 1 % of its resistor.
     - ac bench at three levels in both ranges at every corner, with fc_ratio_mid. In `make sim` at tt the cutoff moves 0.8 % across the levels in the 10 MHz range (9.78 MHz to 9.86 MHz) and 0.6 % in the 1 MHz range (1.004 MHz to 1.010 MHz). The TG's variation against the rescaled Rin is not run again.
   * - 4
     - CCII2 loses phase margin in the 1 MHz range.
     - Moderate
     - Capacitors double and resistors rise by five; a 5 kOhm zero resistor in each Miller network.
     - stability bench, CCII2 opened at XS, both ranges, every corner.
   * - 5
     - Z of CCII2 copies the Miller and XS currents into n1 and raises Q.
     - Serious
     - The Miller capacitors are cap_cmim, and equal capacitors on n1 and a third of them on n2 keep C1 = C1' = 3 C2.
     - Block run ccii_zcopy at tt, ss_cold and ff_hot on the schematic (further excess 415 fF to 622 fF in the 10 MHz range and 153 fF to 646 fF in the 1 MHz range, against 20 fF: open). ac bench.
   * - 6
     - Z output conductance collapses 0.3 V from a rail and lowers R2.
     - Serious
     - Cascoded output and replica pairs.
     - Block run ccii_zout at tt, ss_cold and ff_hot. Open: 0.06 MOhm to 1.37 MOhm against 100 R2.
   * - 7
     - Steps undershoot past the window edge.
     - Serious
     - X and Z swing to 0.2 V from either rail.
     - settle10 and settle1 end steps at both window edges and print edge_min_v and edge_max_v.
   * - 8
     - Returning to the 1 MHz range rejoins units that hold an old voltage.
     - Serious
     - READY covers the rejoin and the servo's new settling.
     - function bench switches to the 1 MHz range after the input has crossed the window and prints recover_us. Its form with range_ctrl in d_cosim (benches/function_ready.sp, a record since a run hung, pending) printed OUT within 2.3e-6 mV of its settled value when READY rose, at every corner, in two clean-clone runs. Record `make recovery` and tools/seed_run.sh on the offset run's worst sample (doc/notes/range_ctrl.md, sections 5 and 6).
   * - 9
     - Input-stage gm doubles mid-window and costs phase margin or cutoff.
     - Serious
     - Constant-gm Y stage with a tail switch, and the diverted tail returned to the folds so the class-AB current stays fixed.
     - stability and ac benches at three levels in both ranges at every corner.
   * - 10
     - READY rises while the filter is unbiased.
     - Moderate
     - BIAS_OK holds range_ctrl in reset, and the level shifter comes up in the 1 MHz range without VDDL.
     - Block runs lvlshift_corner (power-up with VDDL at 0 V) and bias_ok (VDD trips 2.608 V to 2.896 V rising and 2.589 V to 2.876 V falling over the corners, IREF threshold 4.0 uA to 6.7 uA, BIAS_OK low without IREF, VDD or VDDL), and the logic bench (BIAS_OK low holds reset). Open: the bias_ok cell is not placed in the filter yet, and the power-up bench is not built (doc/notes/bias.md, section 4).
   * - 11
     - The level shifter's worst case lies between the corners.
     - Moderate
     - Current-limited pull-ups.
     - Row lvlshift_crossing of the sign-off (ss_cold at VDD = 3.6 V, VDDL = 1.08 V, both lines at full swing within 20 ns), and block run lvlshift_corner.

2 Review of the first filter
===========================

The first transistor-level filter was reviewed cell by cell against its sign-off run. The table below lists each finding and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The IN - OUT servo finishes every step with its own time constant.
     - Serious
     - The servo integrates the voltage across Rin.
     - settle10 and settle1 at every corner, each step watched for 30 us and 100 us against a settled operating point, on the extracted ccii. settle1 meets 3 us at every corner (1.59 us to 2.65 us) in `signoff sim signoff/aafilter.toml settle1` with 100 GOhm node shunts. Open: settle10 gives 326.5 ns and 345.9 ns at ss_hot and ss_cold on the step that ends at VDD - 0.3 V, where CCII1 slews, and mismatch seeds keep a 1 MHz tail (finding 18).
   * - 13
     - The servo's output conductance is a tail of its own.
     - Serious
     - Cascoded output with a third device that takes the drop near each rail.
     - Block run servo_output: 29 MOhm to 580 MOhm, against 24.5 MOhm and 122.5 MOhm.
   * - 14
     - The conveyors are too slow for the section.
     - Serious
     - Wider output pair, larger Miller capacitors with MOS zero resistors.
     - Block run ccii_bw at tt, ss_cold and ff_hot. Open: 30.7 MHz to 41.6 MHz against 60 MHz, so Rin and R2 stay at 79 % of the plan's values in the 10 MHz range.
   * - 15
     - Cascoded output pairs leave saturation near the rails.
     - Serious
     - Longer cascodes.
     - Block run ccii_zout. Open: the stacks are in triode at 0.2 V from a rail.
   * - 16
     - Transient fallback states are read as operating points.
     - Serious
     - A DC path for X2, a bias range switch with no floating node, the servo without nA nodes, and a fallback without a supply ramp.
     - Every bench at every corner, with node sets at the input level, gmin steps of 2 and 100 GOhm node shunts; the offset deck reaches each level by a DC sweep from mid-supply, and the stability deck breaks its loops with 0 V probes (double injection). In `signoff sim signoff/aafilter.toml stability offset settle10 settle1 ac dc noise` at the five corners no operating point came from the transient fallback. The record make settle-seeds marks a run that falls back as failed (one of ten in its last run).
   * - 17
     - The leaf schematics are typed out from SPICE.
     - Moderate
     - The drawn xschem schematics are the sources of ccii, servo, bias and lvlshift, tools/banks.py types out the three range banks, and no leaf SPICE source is left. Each drawn netlist matched its former SPICE source device for device when it replaced it.
     - make netlist (port table and named nets), make check-schematics, tests/test_schematic_tools.py, and the ccii LVS in signoff/ccii.toml.

3 Review of revision 3
======================

A review of revision 3 of the plan gave five more findings.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The servo's own offset still moves with the level, and CCII2's idle current moves by 4 %.
     - Serious
     - Weak-inversion input pairs with an even tail split at VDD/2.
     - Block run servo_offset: the change from VDD/2 is 0.13 mV to 0.18 mV at one sigma. Block run ccii_dc: idle current spread 0.7 % to 3.7 % (open). make settle-seeds on five seeds at tt: in three of the four seeds that reached a Newton operating point the 1 MHz range keeps 1 mV to 1.8 mV after 3 us on the steps that end at a window edge (open, doc/notes/aafilter.md, section 4).
   * - 19
     - An input held at a rail winds the servo to its clamp.
     - Serious
     - The servo holds while X1 lies outside 0.2 V to VDD - 0.2 V.
     - Block runs servo_hold (ideal filter) and overload (whole filter with the extracted ccii, ss_cold and ff_hot, both ranges), and make crossings at four crossings of process, supply and passives. No block latched. Open: after an input held at VSS the 1 MHz range needs 10.7 us to 14.1 us at the slow, cold crossings to come back within 1 mV, against 3 us (doc/notes/aafilter.md, section 8).
   * - 20
     - The READY count ignores the servo's settling under mismatch.
     - Serious
     - Count sized at the fastest CLK from the slowest servo settling.
     - Record `make recovery` on sample 20 at ff_hot and ss_cold: slowest 28.6 ms, after a change to the 10 MHz range at ss_cold from a wound-up integrator; count 1,800,000 cycles, 36 ms at 50 MHz. The function bench on sample 20 (tools/seed_run.sh function 20 ss_cold and ff_hot) reads OUT 3.5e-5 mV from settled when READY rises.
   * - 21
     - The Y capacitance target uses three times the cutoff's allowance.
     - Serious
     - The p pair's well on VDD.
     - Block run ccii_dc: 22 fF to 29 fF per pin, against 5 fF (open). ac bench at three levels.
   * - 22
     - The offset budget did not hold with the first cell's pairs.
     - Serious
     - Wider input pairs, longer return mirrors.
     - Block run ccii_offset: 1.5 mV to 2.3 mV at one sigma (open). offset bench.

4 Earlier reading of the plan
=============================

An earlier reading of the plan gave four more cases. They are numbered S1 to S4 here so that the numbers above stay those of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With CCII2's X offset below Y and IN at 0 V, the Z replica holds n1 at VSS, and a later step cannot release it.
     - Serious
     - Cut off the Z pair while X is against a rail.
     - Block run latch_rail (tt, 1 MHz range, CCII2 offset forced to -5 mV from VSS and +5 mV from VDD), and block run overload.
   * - S2
     - The servo removes conveyor gain errors with a 100 us tail that a short record cannot see.
     - Serious
     - Final value from a settled operating point at the new input.
     - settle10 and settle1 take each final value from an operating point at that input and watch each step for 30 us and 100 us.
   * - S3
     - A READY count sized at the slowest CLK ends too early at the fastest.
     - Moderate
     - Size the count at the fastest CLK from the slowest servo with three-sigma mismatch.
     - The count is sized at 50 MHz (doc/notes/range_ctrl.md, section 5), and the logic bench checks that READY rises a full count after every change at that count.
   * - S4
     - READY stays high for two or three cycles after RANGE_SEL changes.
     - Serious
     - Force READY low while RANGE_SEL differs from the applied RANGE.
     - READY is gated by RANGE_SEL == RANGE and falls at once. The logic bench checks it a picosecond after every change of RANGE_SEL, and the planted fault ready_ungated (READY from the settled flag alone) is caught by row logic_bench.

5 Found in the built filter
===========================

A reading of the supply bench against the input window gave one more finding.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 24 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Above the handover each conveyor drew three more tail currents, 1.709 mA and 0.500 mA at VDD - 0.3 V.
     - Serious
     - Split the diverted tail straight into the folds.
     - idd bench at three input levels.
