function bench of the ADC input filter with its range logic
* ---------------------------------------------------------------------------
* function_ready.sp    range switching through range_ctrl and READY, a record
* ---------------------------------------------------------------------------

.include $ROOT/top/aafilter.spice

* ===========================================================================
* Sequence
* ===========================================================================
* The bench clock runs at 1 kHz and range_ctrl with a count of 1/50000 of
* its own (build/cosim/range_ctrl_bench.vvp), so READY rises after the same
* time as at the fastest CLK of 50 MHz. A faster clock would cost forced
* time steps at every edge of a run of tens of milliseconds. With clock
* edges at 0.5 ms and every millisecond after, reset is released at 1.5 ms,
* the change to the 10 MHz range applies at 4.5 ms and the change back,
* which restarts the count, at 7.5 ms.
.param release = 20e-6
.param tone_c  = 4e-6
.param stop_c  = 8e-6
.param drop    = 10e-6
.param select1 = 30e-6
.param rise1   = 5.0e-3
.param tone_a  = 5.02e-3
.param stop_a  = 5.0206e-3
.param rise2   = 5.1e-3
.param select2 = 5.3e-3
.param edge    = 2e-9
.param flip    = 0.5e-9

* Operating points for the final values: after = 0 runs the sequence, 1
* holds 0.3 V in the 10 MHz range and 2 holds VDD - 0.3 V in the 1 MHz range,
* with the range forced through rforce and the logic left out.
.param after  = 0
.param hold   = {after == 0 ? vdd/2 : (after == 1 ? 0.3 : vdd - 0.3)}
.param select = {after == 1 ? 1 : 0}
.param force  = {after == 0 ? 1e15 : 1}

* supplies and reference
vvdd   vdd   0     {vdd}
vvddl  vddl  0     {vddl}
* PWL because the supply ramp of the fallback operating point zeroes a DC-only source
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg

* ===========================================================================
* Range logic
* ===========================================================================
* Bridge figures come from the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C):
* sg13g2_dfrbpq_1 gives 0.26 ns from CLK to Q and 20 % to 80 % transitions of
* 0.103 ns rising and 0.079 ns falling into 23.4 fF. The bridges ramp the full
* swing, so their edges are those transitions over 0.6, and d_cosim delays
* its outputs so that they cross VDDL/2 0.26 ns after CLK does.
.model to_logic   adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+                 t_rise=0.17n t_fall=0.13n
.model range_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/range_ctrl_bench.vvp"]
+                 delay=0.18n

* Icarus runs once in an ngspice run, so the logic is left out of the
* operating points that come before the sequence.
.if (after == 0)
* ports in the module's order: CLK RST_N RANGE_SEL BIAS_OK, then RANGE READY
ain    [clk_pin rst_pin sel_pin bias_pin] [clk_d rst_d sel_d bias_d] to_logic
actrl  [clk_d rst_d sel_d bias_d] [range_d ready_d] range_ctrl
aout   [range_d ready_d] [range_q ready] from_logic
.endif
rrange range_q range 1k
crange range   0   20f
cready ready   0   20f

* clock, reset and select through 1 kOhm with 0.5 ns edges
vclk   clk_src  0  pulse(0 {vddl} 0.5m 0.5n 0.5n 0.5m 1m)
rclk   clk_src  clk_pin 1k
cclk   clk_pin  0  10f
vrst   rst_src  0  pwl(0 0 {release} 0 {release + flip} {vddl})
rrst   rst_src  rst_pin 1k
crst   rst_pin  0  10f
vbias  bias_pin 0  {vddl}
vsel   sel_src  0  pwl(0 0 {select1} 0 {select1 + flip} {vddl} {select2} {vddl} {select2 + flip} 0)
rsel   sel_src  sel_pin 1k
csel   sel_pin  0  10f

* range forced for the operating points only
vforce forced   0  {select*vddl}
rforce forced   range {force}

* ===========================================================================
* Input
* ===========================================================================
* VDD/2 with a 10 MHz tone in the 1 MHz range, 0.3 V before the change to
* the 10 MHz range, VDD/2 with a 100 MHz tone, then VDD - 0.3 V before the
* change back, which rejoins units that still hold 0.3 V
vbase  base  0     dc {hold} pwl(
+ 0                  {vdd/2}
+ {drop}             {vdd/2}
+ {drop + edge}      0.3
+ {rise1}            0.3
+ {rise1 + 10u}      {vdd/2}
+ {rise2}            {vdd/2}
+ {rise2 + 10u}      {vdd - 0.3} )

* Each tone is a sine from its start less the same sine from its stop, a
* whole number of periods later, so the sum is zero outside the burst.
vtonea1 ta    base  sin(0  0.25 100meg {tone_a})
vtonea2 tc    ta    sin(0 -0.25 100meg {stop_a})
vtonec1 td    tc    sin(0  0.25 10meg  {tone_c})
vtonec2 src   td    sin(0 -0.25 10meg  {stop_c})
rin     src   in    50

* Dummy pulse trains force steps of 0.1 ns and 1 ns during the bursts only,
* because the maximum step of tran applies to the whole run.
vgrida grida 0     pulse(0 1 {tone_a} 0.1n 0.1n 0.1n 0.4n 1500)
rgrida grida 0     1k
vgridc gridc 0     pulse(0 1 {tone_c} 1n 1n 1n 4n 1000)
rgridc gridc 0     1k

* device under test
xdut   in out range iref vdd vddl 0 aafilter
cload  out   0     5p

* node sets at the input level help Newton iteration in the 1 MHz range
.nodeset v(xdut.x1)={hold}
.nodeset v(xdut.n1)={hold}
.nodeset v(xdut.xcore.n2)={hold}
.nodeset v(xdut.x2)={hold}
.nodeset v(out)={hold}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(base) v(in) v(out) v(range) v(ready)

* servo-settled output for each final state
foreach case 1 2
  alterparam after = $case
  reset
  op
  let offset = v(out) - v(base)
  set offset$case = "$&offset"
  destroy all
end

* until 0.5 ms after READY rises
alterparam after = 0
reset
tran 10n 44m 0 20u
let count = length(time)
let index = vector(count)

* tone amplitudes over the last 20 and 30 periods of each burst
compose starts values 6e-6 5.0203e-3
compose stops  values 8e-6 5.0206e-3
compose tones  values 10e6 100e6
let burst = 0
foreach band 1 10
  let w0   = starts[$&burst]
  let w1   = stops[$&burst]
  let i0   = vecmin(index + count*(time lt w0))
  let i1   = vecmax(index*(time le w1))
  let span = time[$&i1] - time[$&i0]
  let turn = 2*pi*tones[$&burst]*time
  foreach node in out
    let wave  = v($node)
    let total = integ(wave)
    let mean  = (total[$&i1] - total[$&i0])/span
    let inphase    = integ((wave - mean)*cos(turn))
    let quadrature = integ((wave - mean)*sin(turn))
    let a     = 2*(inphase[$&i1] - inphase[$&i0])/span
    let b     = 2*(quadrature[$&i1] - quadrature[$&i0])/span
    let amplitude_$node = sqrt(a*a + b*b)
  end
  let reject = 0
  if amplitude_out > 0
    let reject = 20*log10(amplitude_in/amplitude_out)
  end
  echo "tone in the $band MHz range"
  echo "reject_db = $&reject"
  let burst = burst + 1
end

* range edges and READY's rise, at VDDL/2
let half = vddl/2
meas tran t_up    when v(range)=half rise=1
meas tran t_down  when v(range)=half fall=1
meas tran t_ready when v(ready)=half rise=1

* Recovery after each change, to 1 mV of the servo-settled output: after the
* change to the 10 MHz range until the input moves on, and after the change
* back, which rejoins units that hold 0.3 V, until READY rises. A window
* that never holds 1 mV prints its length.
compose edges  values 0 0
compose closes values 0 0
let edges[0]  = t_up
let edges[1]  = t_down
let closes[0] = 5.0e-3
let closes[1] = t_ready
set finals = ( $offset1 $offset2 )
let number = 0
foreach offset $finals
  let start  = edges[$&number]
  let stop   = closes[$&number]
  let inside = (time ge start)*(time le stop)
  let last   = vecmax(inside*index)
  let final  = v(base)[$&last] + ($offset)
  let error  = abs(v(out) - final)
  let outside = vecmax(inside*(error gt 1e-3)*index)
  let recover = 0
  if outside > 0
    let recover = stop - start
    if outside < last
      let e0 = error[$&outside]
      let e1 = error[$&outside + 1]
      let ta = time[$&outside]
      let tb = time[$&outside + 1]
      let recover = ta + (tb - ta)*(e0 - 1e-3)/(e0 - e1) - start
    end
  end
  let recover = recover*1e6
  echo "recover_us = $&recover"
  let number = number + 1
end

* OUT against its settled value when READY rises, and the count in time
let at     = vecmax(index*(time le t_ready))
let error  = abs(v(out)[$&at] - v(base)[$&at] - ($offset2))*1e3
let ready_ms = (t_ready - t_down)*1e3
echo "ready_error_mv = $&error"
echo "ready_ms = $&ready_ms"
.endc

.end
