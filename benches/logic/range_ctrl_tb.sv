`timescale 1ns / 1ps
// ---------------------------------------------------------------------------
// range_ctrl_tb.sv    self-checking bench of range_ctrl
// ---------------------------------------------------------------------------

module range_ctrl_tb;

  // run.sh sets FULL_CYCLES to range_ctrl's default, which the full copy keeps
  parameter  int  FULL_CYCLES  = 0;
  localparam int  SHORT_CYCLES = 50;
  localparam real PERIOD       = 20.0;
  localparam int  RANDOM_STEPS = 4000;

  // Every input moves half a nanosecond off the 1 ns grid of the clock
  // edges, so that no input changes in the time step of an edge.
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  int   sequence_failures = 0;
  logic full_done         = 1'b0;
  logic short_done        = 1'b0;

  task automatic fail(input string what);
    sequence_failures++;
    $display("sequence fail at %0.1f ns: %s", $realtime, what);
  endtask

  // ==========================================================================
  // Full count: directed sequences
  // ==========================================================================
  initial
    if (FULL_CYCLES < 2 || full.SETTLE_CYCLES != FULL_CYCLES) begin
      $display("FULL_CYCLES %0d is not range_ctrl's default %0d", FULL_CYCLES, full.SETTLE_CYCLES);
      $fatal(1);
    end

  logic full_rst_n = 1'bx;
  logic full_sel   = 1'bx;
  logic full_bias  = 1'bx;
  logic full_range;
  logic full_ready;

  range_ctrl full (
      .CLK(clk), .RST_N(full_rst_n), .RANGE_SEL(full_sel), .BIAS_OK(full_bias),
      .RANGE(full_range), .READY(full_ready));

  range_check #(.SETTLE_CYCLES(FULL_CYCLES), .NAME("full")) full_check (
      .CLK(clk), .RST_N(full_rst_n), .RANGE_SEL(full_sel), .BIAS_OK(full_bias),
      .RANGE(full_range), .READY(full_ready));

  // to 7.5 ns after a rising edge
  task automatic full_cycles(input longint count);
    repeat (count) @(posedge clk);
    #7.5;
  endtask

  // READY must fall within the synchroniser's latency and rise a count later
  int full_waits = 0;

  task automatic full_ready_within(input string label, input longint limit);
    longint waited;
    full_waits++;
    waited = 0;
    // READY also moves with RANGE_SEL between edges, so each look waits a
    // nanosecond for the edge's or the input's effect
    #1;
    while (full_ready !== 1'b0 && waited < 4) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (full_ready !== 1'b0) fail({label, ": READY did not fall"});
    waited = 0;
    while (full_ready !== 1'b1 && waited < limit) begin
      @(posedge clk);
      #1;
      waited++;
    end
    #6.5;
    if (full_ready !== 1'b1) fail({label, ": READY did not rise"});
    else $display("full %s: READY after %0d cycles", label, waited);
  endtask

  task automatic full_expect_high(input string label, input longint count);
    repeat (count) begin
      @(negedge clk);
      if (full_ready !== 1'b1) fail({label, ": READY fell"});
    end
    full_cycles(1);
  endtask

  localparam longint WAIT = FULL_CYCLES + 20;

  initial begin : full_sequences
    // power-up with BIAS_OK late
    #50.5;
    full_rst_n = 1'b0;
    full_bias  = 1'b0;
    full_sel   = 1'b0;
    #1000;
    full_rst_n = 1'b1;
    #40000;
    full_bias = 1'b1;
    full_ready_within("power-up", WAIT);

    // range change, then back
    full_sel = 1'b1;
    full_ready_within("to 10 MHz", WAIT);
    full_sel = 1'b0;
    full_ready_within("to 1 MHz", WAIT);

    // change back before the count ends
    full_sel = 1'b1;
    full_cycles(FULL_CYCLES / 2);
    full_sel = 1'b0;
    full_ready_within("changed back at half count", WAIT);

    // glitch between two edges, never sampled
    full_sel = 1'b1;
    full_ready_within("to 10 MHz again", WAIT);
    #4;
    full_sel = 1'b0;
    #7;
    full_sel = 1'b1;
    full_expect_high("glitch between edges", 10);

    // glitch across an edge, sampled once
    #8;
    full_sel = 1'b0;
    #9;
    full_sel = 1'b1;
    full_ready_within("glitch across an edge", WAIT);

    // reset in the middle of a count
    full_sel = 1'b0;
    full_cycles(FULL_CYCLES / 3);
    full_rst_n = 1'b0;
    #1000;
    full_rst_n = 1'b1;
    full_ready_within("reset at a third of the count", WAIT);

    // BIAS_OK drop in the middle of a count, with 10 MHz selected
    full_sel = 1'b1;
    full_cycles(FULL_CYCLES / 3);
    full_bias = 1'b0;
    #2000;
    full_bias = 1'b1;
    full_ready_within("BIAS_OK drop at a third of the count", WAIT);

    // BIAS_OK glitch shorter than a clock while ready
    full_cycles(3);
    full_bias = 1'b0;
    #5;
    full_bias = 1'b1;
    full_ready_within("BIAS_OK glitch", WAIT);

    // RST_N glitch shorter than a clock while ready
    full_cycles(3);
    full_rst_n = 1'b0;
    #3;
    full_rst_n = 1'b1;
    full_ready_within("RST_N glitch", WAIT);

    // select toggling every few cycles, then held
    repeat (6) begin
      full_sel = ~full_sel;
      full_cycles(3);
    end
    full_sel = 1'b0;
    full_ready_within("burst of changes", WAIT);

    // reset released with 10 MHz selected
    full_rst_n = 1'b0;
    full_sel   = 1'b1;
    #500;
    full_rst_n = 1'b1;
    full_ready_within("reset with 10 MHz selected", WAIT);
    if (full_range !== 1'b1) fail("reset with 10 MHz selected: RANGE not applied");
    full_done = 1'b1;
  end

  // ==========================================================================
  // Short count: random sequence
  // ==========================================================================
  // The model's time constants shrink with the count, so that the 1 mV check
  // keeps its meaning.
  logic short_clk = 1'b0;

  initial
    while (!short_done) #(PERIOD / 2) short_clk = ~short_clk;

  logic short_rst_n = 1'bx;
  logic short_sel   = 1'bx;
  logic short_bias  = 1'bx;
  logic short_range;
  logic short_ready;

  range_ctrl #(.SETTLE_CYCLES(SHORT_CYCLES)) short (
      .CLK(short_clk), .RST_N(short_rst_n), .RANGE_SEL(short_sel), .BIAS_OK(short_bias),
      .RANGE(short_range), .READY(short_ready));

  range_check #(
      .SETTLE_CYCLES(SHORT_CYCLES),
      .TIME_SCALE(real'(SHORT_CYCLES) / FULL_CYCLES),
      .NAME("short")
  ) short_check (
      .CLK(short_clk), .RST_N(short_rst_n), .RANGE_SEL(short_sel), .BIAS_OK(short_bias),
      .RANGE(short_range), .READY(short_ready));

  integer seed = 17;

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  localparam int SHORT_SPAN = SHORT_CYCLES * 20;

  initial begin : short_sequence
    int kind;
    #50.5;
    short_rst_n = 1'b0;
    short_bias  = 1'b0;
    short_sel   = 1'b0;
    #200;
    short_rst_n = 1'b1;
    short_bias  = 1'b1;

    repeat (RANDOM_STEPS) begin
      kind = pick(0, 99);
      if (kind < 35) begin
        // select change held for up to three counts
        short_sel = ~short_sel;
        #(pick(1, 3 * SHORT_SPAN));
      end else if (kind < 55) begin
        // glitch shorter than a clock
        short_sel = ~short_sel;
        #(pick(1, 19));
        short_sel = ~short_sel;
        #(pick(1, SHORT_SPAN));
      end else if (kind < 65) begin
        // pulse of one to three clocks
        short_sel = ~short_sel;
        #(pick(20, 60));
        short_sel = ~short_sel;
        #(pick(1, 2 * SHORT_SPAN));
      end else if (kind < 75) begin
        short_rst_n = 1'b0;
        #(pick(1, 200));
        short_rst_n = 1'b1;
        #(pick(1, 2 * SHORT_SPAN));
      end else if (kind < 85) begin
        short_bias = 1'b0;
        #(pick(1, 2000));
        short_bias = 1'b1;
        #(pick(1, 2 * SHORT_SPAN));
      end else begin
        // quiet long enough for READY
        #(pick(SHORT_SPAN + 200, 3 * SHORT_SPAN));
      end
    end
    short_done = 1'b1;
  end

  // ==========================================================================
  // Result
  // ==========================================================================
  // Both sequences must have reached READY often enough to mean anything.
  localparam int SHORT_RISES = 200;

  initial begin
    int total;
    wait (full_done && short_done);
    if (full_check.ready_rises < full_waits)
      fail($sformatf("full count: %0d READY rises", full_check.ready_rises));
    if (short_check.ready_rises < SHORT_RISES)
      fail($sformatf("short count: %0d READY rises", short_check.ready_rises));
    $display("full count %0d: %0d READY rises, %0d RANGE moves, %0d failures",
             FULL_CYCLES, full_check.ready_rises, full_check.range_moves, full_check.failures);
    $display("short count %0d: %0d READY rises, %0d RANGE moves, %0d failures",
             SHORT_CYCLES, short_check.ready_rises, short_check.range_moves, short_check.failures);
    total = full_check.failures + short_check.failures + sequence_failures;
    $display("failures = %0d", total);
    $finish;
  end

endmodule
