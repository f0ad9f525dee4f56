`timescale 1ns / 1ps
// ---------------------------------------------------------------------------
// range_reset_tb.sv    reset of range_ctrl from an unknown start
// ---------------------------------------------------------------------------

// one reset case, every net and flip-flop unknown at the start
module reset_case #(
    parameter int CASE = 0,
    parameter     NAME = ""
) ();

  localparam real PERIOD = 20.0;

  logic clk;
  logic rst_n;
  logic range_sel;
  logic bias_ok;
  logic range;
  logic ready;
  logic running = 1'b0;

  int unknown_range = 0;
  int unknown_ready = 0;

  range_ctrl dut (
      .CLK(clk), .RST_N(rst_n), .RANGE_SEL(range_sel), .BIAS_OK(bias_ok),
      .RANGE(range), .READY(ready));

  always #(PERIOD / 2) if (running) clk = ~clk;

  initial begin
    // unknown start, clock as the case gives
    clk = (CASE == 2) ? 1'b1 : (CASE == 3) ? 1'bx : 1'b0;
    running = CASE >= 5;
    #100.5;

    // reset applied
    case (CASE)
      0, 5:    begin rst_n = 1'b0; bias_ok = 1'b1;  end
      1, 6, 7: begin rst_n = 1'b1; bias_ok = 1'b0;  end
      2:       begin rst_n = 1'b0; bias_ok = 1'b0;  end
      3:       begin rst_n = 1'b0; bias_ok = 1'bx;  end
      4:       begin rst_n = 1'bx; bias_ok = 1'b0;  end
    endcase
    #200;

    // clock started under reset, inputs known
    if (clk !== 1'b0 && clk !== 1'b1) clk = 1'b0;
    running   = 1'b1;
    range_sel = (CASE == 7) ? 1'b1 : 1'b0;
    if (rst_n !== 1'b0) rst_n = 1'b1;
    if (bias_ok !== 1'b0) bias_ok = 1'b1;
    #100;

    // released
    rst_n   = 1'b1;
    bias_ok = 1'b1;
  end

  // outputs every nanosecond from 1 ns after reset
  initial begin
    #101.5;
    repeat (2400) begin
      if (range !== 1'b0 && range !== 1'b1) unknown_range++;
      if (ready !== 1'b0 && ready !== 1'b1) unknown_ready++;
      #1;
    end
    if (unknown_range > 0) $display("%s: RANGE unknown in %0d samples", NAME, unknown_range);
    if (unknown_ready > 0) $display("%s: READY unknown in %0d samples", NAME, unknown_ready);
  end

endmodule

module range_reset_tb;

  reset_case #(0, "RST_N low, clock stopped low")                case0 ();
  reset_case #(1, "BIAS_OK low, clock stopped low")              case1 ();
  reset_case #(2, "RST_N and BIAS_OK low, clock stopped high")   case2 ();
  reset_case #(3, "RST_N low, BIAS_OK and clock unknown")        case3 ();
  reset_case #(4, "BIAS_OK low, RST_N unknown")                  case4 ();
  reset_case #(5, "RST_N low, clock running")                    case5 ();
  reset_case #(6, "BIAS_OK low, clock running")                  case6 ();
  reset_case #(7, "BIAS_OK low, clock running, 10 MHz selected") case7 ();

  // each output of each case that was ever unknown counts once
  function automatic int unknown(input int samples);
    return samples > 0 ? 1 : 0;
  endfunction

  initial begin
    int total;
    #2600;
    total = unknown(case0.unknown_range) + unknown(case0.unknown_ready)
          + unknown(case1.unknown_range) + unknown(case1.unknown_ready)
          + unknown(case2.unknown_range) + unknown(case2.unknown_ready)
          + unknown(case3.unknown_range) + unknown(case3.unknown_ready)
          + unknown(case4.unknown_range) + unknown(case4.unknown_ready)
          + unknown(case5.unknown_range) + unknown(case5.unknown_ready)
          + unknown(case6.unknown_range) + unknown(case6.unknown_ready)
          + unknown(case7.unknown_range) + unknown(case7.unknown_ready);
    $display("reset cases: 8, outputs sampled 2400 times each");
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
