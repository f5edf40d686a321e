// ============================================================================
// akavco_test_reset_tb.sv   Test logic outputs with unknown inputs in reset
// ============================================================================

`timescale 1ns / 1ps

module akavco_test_reset_tb;

  localparam real REF_HALF     = 100.0;   // ns, 5 MHz reference
  localparam real DIV_HALF     = 10.0;    // ns
  localparam int  RESET_CYCLES = 4;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       div_clk;
  logic       div_run = 1'b0;
  logic       order_in;
  logic [7:0] count;
  logic       order;
  logic       done;
  logic       window;

  always #(REF_HALF) ref_clk = ~ref_clk;

  always #(DIV_HALF) if (div_run) div_clk = ~div_clk;

  akavco_test dut (
      .ref_clk  (ref_clk),
      .rst_n    (rst_n),
      .start    (start),
      .div_clk  (div_clk),
      .order_in (order_in),
      .count    (count),
      .order    (order),
      .done     (done),
      .window   (window)
  );

  // --------------------------------------------------------------------------
  // Unknown output bits
  // --------------------------------------------------------------------------
  // Outputs are sampled 1 ns after a reference rising edge, so each sample
  // holds what that edge left. The samples counted are the edges in reset
  // and the first edge after release, 11 bits each.

  int unknowns = 0;

  function automatic int unknown_bits();
    logic [10:0] outputs;
    int          total;
    outputs = {count, order, done, window};
    total   = 0;
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if ($isunknown(outputs[bit_index])) total++;
    return total;
  endfunction

  task automatic sample(input string when);
    int found;
    @(posedge ref_clk);
    #1 found = unknown_bits();
    if (found != 0)
      $display("reset: %0d unknown output bits %s (count %b order %b done %b window %b)",
               found, when, count, order, done, window);
    unknowns += found;
  endtask

  // --------------------------------------------------------------------------
  // Reset with unknown inputs, then release
  // --------------------------------------------------------------------------

  initial begin
    rst_n    = 1'b0;
    start    = 1'bx;
    div_clk  = 1'bx;
    order_in = 1'bx;
    repeat (RESET_CYCLES) sample("in reset");

    @(negedge ref_clk);
    rst_n    = 1'b1;
    start    = 1'b0;
    order_in = 1'b0;
    div_clk  = 1'b0;
    div_run  = 1'b1;
    sample("after release");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
