`timescale 1ns / 1ps
// ---------------------------------------------------------------------------
// range_check.sv    range_ctrl checker and filter settling model
// ---------------------------------------------------------------------------

module range_check #(
    parameter int  SETTLE_CYCLES = 2,
    // model time constants are multiplied by this, for short counts
    parameter real TIME_SCALE    = 1.0,
    parameter      NAME          = "dut"
) (
    input logic CLK,
    input logic RST_N,
    input logic RANGE_SEL,
    input logic BIAS_OK,
    input logic RANGE,
    input logic READY
);

  // ==========================================================================
  // Filter model
  // ==========================================================================
  // OUT error against its settled value, in volts. A range change can
  // rejoin a unit that holds the whole window, and the servo starts 99 mV
  // from its final correction after a range change and at power-up. The
  // section settles a 1 V step to 1 mV in 3 us. The servo's time constant
  // is that of the slowest measured recovery, 28.6 ms to 1 mV after a change
  // to the 10 MHz range on the offset run's worst sample at ss_cold
  // (benches/records/recovery.sp), 99 mV to 1 mV being 4.6 time constants.
  localparam real RANGE_STEP   = 2.2;
  localparam real UNPOWERED    = 3.6;
  localparam real SERVO_START  = 0.099;
  localparam real TAU_SECTION  = 434.0 * TIME_SCALE;
  localparam real TAU_SERVO    = 6.2e6 * TIME_SCALE;
  localparam real TOLERANCE    = 1.0e-3;

  logic    powered = 1'b0;
  real     section = UNPOWERED;
  real     servo   = SERVO_START;
  realtime start   = 0.0;

  function automatic real section_error(input realtime now);
    return section * $exp(-(now - start) / TAU_SECTION);
  endfunction

  function automatic real model_error(input realtime now);
    if (!powered) return UNPOWERED;
    return section_error(now) + servo * $exp(-(now - start) / TAU_SERVO);
  endfunction

  task automatic disturb(input real step);
    real left;
    left    = powered ? section_error($realtime) : UNPOWERED;
    section = step > left ? step : left;
    servo   = SERVO_START;
    start   = $realtime;
    powered = 1'b1;
  endtask

  always @(BIAS_OK)
    if (BIAS_OK === 1'b1) disturb(UNPOWERED);
    else                  powered = 1'b0;

  always @(RANGE)
    if (powered) disturb(RANGE_STEP);

  // ==========================================================================
  // Reference timing
  // ==========================================================================
  int      failures    = 0;
  int      ready_rises = 0;
  int      range_moves = 0;
  longint  cycle       = 0;
  realtime last_edge   = -1.0;
  logic    seen_reset  = 1'b0;
  logic    pin_reset;

  // RANGE_SEL at the last three rising edges, newest first
  logic [2:0] sampled = 3'bxxx;

  // cycle of the last pin reset, RANGE change and sampled select change
  longint reset_cycle  = 0;
  longint range_cycle  = 0;
  longint select_cycle = 0;
  logic   async_change = 1'b0;
  realtime select_time = -1.0;

  assign pin_reset = !(RST_N === 1'b1 && BIAS_OK === 1'b1);

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("%s fail at %0.1f ns: %s", NAME, $realtime, what);
  endtask

  always @(posedge CLK) begin
    cycle     = cycle + 1;
    last_edge = $realtime;
    sampled   = {sampled[1:0], RANGE_SEL};
    if (sampled[0] !== sampled[1]) select_cycle = cycle;
  end

  always @*
    if (pin_reset) reset_cycle = cycle;

  always @*
    if (RST_N === 1'b0 || BIAS_OK === 1'b0) seen_reset = 1'b1;

  always @(RANGE_SEL) select_time = $realtime;

  // ==========================================================================
  // Checks on events
  // ==========================================================================
  // RANGE moves only on a clock edge, to the select sampled two edges
  // earlier, or to 0 under reset
  always @(RANGE) begin
    range_cycle = cycle;
    range_moves++;
    if (seen_reset) begin
      if (RANGE !== 1'b0 && RANGE !== 1'b1)
        fail("RANGE unknown");
      else if ($realtime == last_edge) begin
        if (RANGE !== sampled[2]) fail("RANGE moved to a value the synchroniser did not hold");
        if (READY !== 1'b0) fail("READY high at the edge that changes RANGE");
      end else begin
        if (!pin_reset || RANGE !== 1'b0) fail("RANGE moved between clock edges");
        async_change = 1'b1;
      end
    end
  end

  // READY falls at once while RANGE_SEL differs from RANGE, whatever the
  // synchroniser holds, and is checked a picosecond after each change
  always @(RANGE_SEL or RANGE or READY)
    if (seen_reset) begin
      #0.001;
      if (RANGE_SEL !== RANGE && READY === 1'b1) fail("READY high while RANGE_SEL differs from RANGE");
    end

  // READY rises only on an edge, or as RANGE_SEL returns to RANGE, and a
  // full count after the last change or reset
  always @(posedge READY)
    if (seen_reset) begin
      ready_rises++;
      if ($realtime != last_edge && $realtime != select_time) fail("READY rose between clock edges");
      if (cycle - range_cycle < SETTLE_CYCLES)
        fail($sformatf("READY rose %0d cycles after a RANGE change", cycle - range_cycle));
      if (cycle - reset_cycle < SETTLE_CYCLES)
        fail($sformatf("READY rose %0d cycles after reset", cycle - reset_cycle));
      if (model_error($realtime) > TOLERANCE)
        fail($sformatf("READY rose with OUT %0.3f mV from settled", 1e3 * model_error($realtime)));
    end

  // ==========================================================================
  // Checks at every falling edge
  // ==========================================================================
  always @(negedge CLK)
    if (seen_reset) begin
      if (RANGE !== 1'b0 && RANGE !== 1'b1) fail("RANGE unknown");
      if (READY !== 1'b0 && READY !== 1'b1) fail("READY unknown");

      if (pin_reset && (RANGE !== 1'b0 || READY !== 1'b0))
        fail("outputs not in their reset state while reset is held");

      if (async_change && READY !== 1'b0) fail("READY high after RANGE was reset");
      async_change = 1'b0;

      if (cycle >= 2 && sampled[1] !== RANGE && READY !== 1'b0)
        fail("READY high while the synchronised select differs from RANGE");

      if (cycle - reset_cycle >= 5 && RANGE !== sampled[2])
        fail("RANGE does not follow the synchronised select");

      if (READY === 1'b1) begin
        if (cycle - range_cycle < SETTLE_CYCLES || cycle - reset_cycle < SETTLE_CYCLES)
          fail("READY high within a count of the last change or reset");
        if (model_error($realtime) > TOLERANCE)
          fail($sformatf("READY high with OUT %0.3f mV from settled", 1e3 * model_error($realtime)));
      end

      // a few edges of synchroniser and reset latency on top of the count
      if (READY !== 1'b1 && RANGE_SEL === RANGE && cycle - reset_cycle >= SETTLE_CYCLES + 6 &&
          cycle - range_cycle >= SETTLE_CYCLES + 6 && cycle - select_cycle >= SETTLE_CYCLES + 6)
        fail("READY still low a full count after the last event");
    end

endmodule
