`timescale 1ns / 1ps
// ---------------------------------------------------------------------------
// range_ctrl.sv    range synchroniser and settle timer
// ---------------------------------------------------------------------------

module range_ctrl #(
    // 36 ms at the fastest CLK of 50 MHz: the slowest measured recovery,
    // 28.6 ms to 1 mV, with a quarter more; at least 2
    parameter int SETTLE_CYCLES = 1800000
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic RANGE_SEL,
    input  logic BIAS_OK,
    output logic RANGE,
    output logic READY
);

  localparam int WIDTH = $clog2(SETTLE_CYCLES);
  localparam logic [WIDTH-1:0] LAST = WIDTH'(SETTLE_CYCLES - 1);

  // reset, asserted at once and released on CLK
  logic reset_in_n;
  logic reset_meta_n;
  logic reset_n;

  assign reset_in_n = RST_N & BIAS_OK;

  always_ff @(posedge CLK or negedge reset_in_n)
    if (!reset_in_n) {reset_n, reset_meta_n} <= 2'b00;
    else             {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

  // select synchroniser
  logic select_meta;
  logic select_sync;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) {select_sync, select_meta} <= 2'b00;
    else          {select_sync, select_meta} <= {select_meta, RANGE_SEL};

  // applied range, 0 (1 MHz) in reset as the level shifter comes up
  logic changing;

  assign changing = select_sync != RANGE;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) RANGE <= 1'b0;
    else          RANGE <= select_sync;

  // settle count, restarted by every applied change and by reset
  logic [WIDTH-1:0] elapsed;
  logic             done;

  assign done = elapsed == LAST;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n)      elapsed <= '0;
    else if (changing) elapsed <= '0;
    else if (!done)    elapsed <= elapsed + 1'b1;

  // The settled flag is cleared asynchronously while the synchronised select
  // differs from RANGE, a clock before RANGE moves. A gate after the
  // flip-flop would race RANGE at the edge that applies the change and could
  // glitch high. D holds changing as well, so a clear released close to that
  // edge still samples 0.
  logic settled;
  logic settled_clear_n;

  assign settled_clear_n = reset_n & !changing;

  always_ff @(posedge CLK or negedge settled_clear_n)
    if (!settled_clear_n) settled <= 1'b0;
    else                  settled <= done & !changing;

  // READY falls as soon as RANGE_SEL differs from RANGE, without waiting two
  // clocks for the synchroniser. It can only fall early: by the time RANGE
  // moves to the new select, settled is already low.
  assign READY = settled & (RANGE_SEL == RANGE);

endmodule
