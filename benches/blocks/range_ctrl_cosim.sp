range_ctrl in d_cosim with Icarus, short count
* ---------------------------------------------------------------------------
* range_ctrl_cosim.sp    range_ctrl RTL driving RANGE and READY
* ---------------------------------------------------------------------------
* The RTL is compiled with SETTLE_CYCLES = 50 (1 us at 50 MHz) by
* make build/cosim/range_ctrl_50.vvp. This deck runs in build/blocks/NAME.

.param vddl = 1.2
.csparam vddl = {vddl}

* ===========================================================================
* Digital view
* ===========================================================================
* Bridge figures come from the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C):
* sg13g2_dfrbpq_1 clocked with a 0.1 ns slew into 23.4 fF (the 20 fF output
* load with its wire) gives 0.26 ns from CLK to Q and 20 % to 80 %
* transitions of 0.103 ns rising and 0.079 ns falling. The bridges ramp the
* full swing, so their edges are those transitions over 0.6, and d_cosim
* delays its outputs by 0.26 ns less half a ramp, so that they cross VDDL/2
* 0.26 ns after CLK does. Inputs switch at VDDL/2, where Liberty measures.
.model to_logic   adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+                 t_rise=0.17n t_fall=0.13n
.model range_ctrl d_cosim simulation="ivlng" sim_args=["../../cosim/range_ctrl_50.vvp"]
+                 delay=0.18n

* ports in the module's order: inputs CLK RST_N RANGE_SEL BIAS_OK, outputs RANGE READY
ain   [clk_pin rst_pin sel_pin bias_pin] [clk_d rst_d sel_d bias_d] to_logic
actrl [clk_d rst_d sel_d bias_d] [range_d ready_d] range_ctrl
aout  [range_d ready_d] [range ready] from_logic
crange range 0 20f
cready ready 0 20f

* ===========================================================================
* Stimulus
* ===========================================================================
* 50 MHz clock and every input through 1 kOhm with 0.5 ns edges, into the
* input pin and a short wire
vclk  clk_src  0 pulse(0 {vddl} 5n 0.5n 0.5n 9.5n 20n)
rclk  clk_src  clk_pin 1k
cclk  clk_pin  0 10f

* RST_N released at 0.2 us
vrst  rst_src  0 pwl(0 0 200n 0 200.5n {vddl})
rrst  rst_src  rst_pin 1k
crst  rst_pin  0 10f

* BIAS_OK late at 0.5 us, and dropped from 5.5 us to 5.7 us
vbias bias_src 0 pwl(0 0 500n 0 500.5n {vddl} 5500n {vddl} 5500.5n 0 5700n 0 5700.5n {vddl})
rbias bias_src bias_pin 1k
cbias bias_pin 0 10f

* 10 MHz at 2 us, 1 MHz at 3.5 us, and back to 10 MHz at 4 us, half a count later
vsel  sel_src  0 pwl(0 0 2000n 0 2000.5n {vddl} 3500n {vddl} 3500.5n 0 4000n 0 4000.5n {vddl})
rsel  sel_src  sel_pin 1k
csel  sel_pin  0 10f

.control
set num_threads=1
tran 0.02n 8u
let half = vddl/2

* power-up, then the first change and READY around it
meas tran t_up     when v(bias_pin)=half rise=1
meas tran t_up_r   when v(ready)=half rise=1
meas tran t_sel    when v(sel_pin)=half rise=1
meas tran t_range  when v(range)=half rise=1
meas tran t_drop   when v(ready)=half fall=1
meas tran t_ready  when v(ready)=half rise=2
meas tran range_rise_ns trig v(range) val=0.2*vddl rise=1 targ v(range) val=0.8*vddl rise=1

* the change back at half a count, and the BIAS_OK drop
meas tran t_back   when v(range)=half rise=2
meas tran t_back_r when v(ready)=half rise=3
meas tran t_bias   when v(bias_pin)=half rise=2
meas tran t_reset  when v(range)=half fall=2
meas tran t_bias_r when v(ready)=half rise=4

* clock rising edges cross VDDL/2 at 5.25 ns plus whole periods
let clk_to_range_ns = 1e9 * ((t_range - 5.25n) - 20n * floor((t_range - 5.25n) / 20n))
let powerup_us      = 1e6 * (t_up_r - t_up)
let range_delay_ns  = 1e9 * (t_range - t_sel)
let ready_lead_ns   = 1e9 * (t_range - t_drop)
let ready_after_us  = 1e6 * (t_ready - t_range)
let back_after_us   = 1e6 * (t_back_r - t_back)
let bias_after_us   = 1e6 * (t_bias_r - t_bias)
let reset_range_ns  = 1e9 * (t_reset - 5500.25n)
let range_rise_ns   = 1e9 * range_rise_ns
echo "clk_to_range_ns = $&clk_to_range_ns"
echo "powerup_us = $&powerup_us"
echo "range_delay_ns = $&range_delay_ns"
echo "ready_lead_ns = $&ready_lead_ns"
echo "ready_after_us = $&ready_after_us"
echo "back_after_us = $&back_after_us"
echo "bias_after_us = $&bias_after_us"
echo "reset_range_ns = $&reset_range_ns"
echo "range_rise_ns = $&range_rise_ns"
.endc

.end
