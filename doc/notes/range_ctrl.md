# range_ctrl design notes

The figures in these notes come from Icarus runs of the RTL and from the stock OpenROAD flow on the ihp-sg13g2 platform, as each section says.

## 1 READY ahead of RANGE

READY must fall at once while RANGE_SEL differs from the applied RANGE. Waiting for the synchroniser leaves READY high for two or three clocks after RANGE_SEL moves, which the consumer can read as a settled output of the old range. READY is therefore the settled flag gated by RANGE_SEL == RANGE, a combinational path from the asynchronous pin that can only pull READY low.

The settled flag itself must be low while the synchronised select differs from the applied RANGE, which is one clock before RANGE moves, so that READY cannot rise when RANGE reaches the new select. A gate after the flag's flip-flop (settled & (select_sync == RANGE)) meets that in RTL, but at the edge that applies the change its compare input rises while the flip-flop falls, so the output can glitch high on every range change. The flip-flop is therefore cleared asynchronously while the two differ, and its D input holds the same condition. The clear path is timed as recovery and removal in the flow, and its recovery slack is 18.25 ns at the slow corner.

The first version drove READY from the settled flag alone. The bench's tasks then sampled READY at clock edges only, and with the gate on RANGE_SEL one task read READY in the same time step as a select change, before the gate's output had moved. Each task now looks 1 ns after the edge or input change.

## 2 Unknown outputs before the first reset

The first bench run reported 12 failures in the first 40 ns, where every input was still unknown and no reset had been applied. The checker took any input that was not exactly high as reset. It now starts checking once RST_N or BIAS_OK has been driven low, and the reset test covers the start from an unknown state on its own.

## 3 Hold repair with a setup-sized uncertainty

The first flow run applied the 0.2 ns clock uncertainty to hold as well. With HOLD_SLACK_MARGIN at 0.1 ns, the repair put 36 sg13g2_dlygate4sd3_1 cells on the counter's short paths, more than the 24 flip-flops. The constraints now give hold an uncertainty of 0.05 ns, because the propagated tree and the 5 % derate already cover the skew. The run then placed no delay cell, and the fast corner's hold slack is 0.102 ns.

## 4 Gate-level reset test not run

Icarus 13 stops on the specify blocks of the kit's cell models (sg13g2_stdcell.v, "ifnone with an edge-sensitive path is not supported"), so the routed netlist has not been simulated. The reset test runs on the RTL only.
