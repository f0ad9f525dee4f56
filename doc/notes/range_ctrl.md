# range_ctrl design notes

The figures in these notes come from Icarus runs of the RTL and from the stock OpenROAD flow on the ihp-sg13g2 platform, as each section says.

## 1 READY ahead of RANGE

READY must fall at once while RANGE_SEL differs from the applied RANGE. Waiting for the synchroniser leaves READY high for two or three clocks after RANGE_SEL moves, which the consumer can read as a settled output of the old range. READY is therefore the settled flag gated by RANGE_SEL == RANGE, a combinational path from the asynchronous pin that can only pull READY low.

The settled flag itself must be low while the synchronised select differs from the applied RANGE, which is one clock before RANGE moves, so that READY cannot rise when RANGE reaches the new select. A gate after the flag's flip-flop (settled & (select_sync == RANGE)) meets that in RTL, but at the edge that applies the change its compare input rises while the flip-flop falls, so the output can glitch high on every range change. The flip-flop is therefore cleared asynchronously while the two differ, and its D input holds the same condition. The clear path is timed as recovery and removal in the flow, and its recovery slack is 18.25 ns at the slow corner.

The first version drove READY from the settled flag alone. The bench's tasks then sampled READY at clock edges only, and with the gate on RANGE_SEL one task read READY in the same time step as a select change, before the gate's output had moved. Each task now looks 1 ns after the edge or input change.

## 2 Unknown outputs before the first reset

The first bench run reported 12 failures in the first 40 ns, where every input was still unknown and no reset had been applied. The checker took any input that was not exactly high as reset. It now starts checking once RST_N or BIAS_OK has been driven low, and the reset test covers the start from an unknown state on its own.

## 3 Hold repair with a setup-sized uncertainty

The first flow run applied the 0.2 ns clock uncertainty to hold as well. With HOLD_SLACK_MARGIN at 0.1 ns, the repair put 36 sg13g2_dlygate4sd3_1 cells on the counter's short paths, more than the 24 flip-flops. The constraints now give hold an uncertainty of 0.05 ns, because the propagated tree and the 5 % derate already cover the skew. The run then placed no delay cell, and the fast corner's hold slack was 0.102 ns, 0.108 ns with the present RTL in the clean-clone sign-off run.

## 4 Gate-level reset test not run

Icarus 13 stops on the specify blocks of the kit's cell models (sg13g2_stdcell.v, "ifnone with an edge-sensitive path is not supported"), so the routed netlist has not been simulated. The reset test runs on the RTL only.

## 5 Settle count

The count is sized at the fastest CLK, 50 MHz, from the slowest recovery measured on the offset run's worst sample, sample 20, whose CCII2 Z error in the 1 MHz range lies beyond the servo's clamp. The record benches/records/recovery.sp (`make recovery`) runs the whole filter with the extracted ccii on that sample, at VDD - 0.3 V, where its Z error is largest, at ff_hot, where the servo's time constant is longest, and at ss_cold. Each case runs 40 ms and gives the time until OUT stays within 1 mV of the output that a DC sweep settles in the final state. The figures are listed below.

| Case | ff_hot | ss_cold |
|---|---|---|
| Power-up in the 1 MHz range, integrator uncharged (vc on vref) | 2775 us | 2632 us |
| Change from the settled 10 MHz range to the 1 MHz range | 1.8 us | 1591 us |
| Change from the settled 1 MHz range to the 10 MHz range | 0.63 us | 28,567 us |

The last case at ss_cold is the slowest. In the 1 MHz range sample 20 needs more correction than the clamp gives, so the integrator winds down to 0.154 V. After the change its output stays 8.2 mV off while vc climbs at about 46 mV/ms, and OUT is within 1 mV only once vc reaches its linear range near 1.42 V. The count covers 28.6 ms with a quarter more, 36 ms, which is 1,800,000 cycles at 50 MHz (21 bits). The function bench's own range changes, on the typical devices, recover in 0.35 us to 1.95 us. A servo whose range covers sample 20 would not wind up and would allow a count near 3.5 ms, which is where the power-up case lies.

The logic bench's filter model takes the same recovery: 99 mV that decays with 6.2 ms, so that it reaches 1 mV after 28.6 ms.

## 6 READY in the function bench

benches/function_ready.sp drives RANGE from range_ctrl in d_cosim (Icarus). At the real count, the bench would need 1.8 million clock edges, each of which forces time steps in the whole filter. The bench therefore runs its clock at 1 kHz with a count of 36 cycles, built as build/cosim/range_ctrl_bench.vvp, so that READY rises 36 ms after the applied change exactly as at 50 MHz. The logic bench shows in Icarus that the default count of 1,800,000 cycles is what the RTL counts. Icarus runs once in an ngspice run, so the operating points that give the bench's final values come before the sequence and leave the logic out (`.if` on the bench parameter), and the range is forced through a 1 Ohm resistor in them.

It was the sign-off's function bench in two clean-clone runs of `.ci/run`, which met OUT within 1 mV when READY rose at every corner (2.3e-6 mV worst). In a third clean-clone run, in the machine's usual environment, its runs at ss_cold and ff_hot stopped after the first operating point of the sequence: both of ngspice's threads, its own and the one that runs Icarus, waited on a futex with no CPU time, while the other three corners finished. The cause is not found. One suspect is that the deck's default parameters place the d_cosim instance in the first circuit that ngspice loads, before the operating points that leave it out, so two instances are made in one run. Until the hang is understood, the sign-off's function bench drives RANGE from a source as before, and this deck runs as a record (tools/seed_run.sh function_ready SEED CORNER).

## 7 Problems met in the function bench and the recovery record

The first function bench solved its final-value operating points before the sequence with the logic in place. The first analysis started Icarus, and every later one printed "This VVP simulation has already run and can not be reused" and ran without the logic, which signoff takes as an error, so the run gave no figure. The operating points now leave the logic out. With the clock at 10 kHz and two READY rises, the bench took 11.7 minutes at tt, so the clock went to 1 kHz and the sequence to one READY rise, after the change back that rejoins the held units, which gave 7.3 minutes.

The first recovery record powered the filter up from 0 V with uic. ngspice stopped at about 18 us of the VDD ramp with "timestep too small" on IREF at ff_hot. A second form started from an operating point without IREF, which left the integrator wherever that solution put it, and gave 4 us, the integrator already near its final state. The record now starts case 1 from an operating point with the integrator held on vref by .ic, as its uncharged capacitors hold it through a ramp.
