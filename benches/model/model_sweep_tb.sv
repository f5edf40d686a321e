// ============================================================================
// model_sweep_tb.sv   Model frequency of every band code against vtune
// ============================================================================

`timescale 1ns / 1ps

module model_sweep_tb;

  localparam real STEP     = 0.02;    // ns
  localparam real SETTLE   = 400.0;   // ns after enable, once
  localparam real HOLD     = 10.0;    // ns after each new point
  localparam int  CYCLES   = 20;
  localparam real VTUNE_LO = 0.0;
  localparam real VTUNE_HI = 1.2;
  localparam real VTUNE_ST = 0.05;

  logic       en = 1'b0;
  logic       test_en = 1'b0;
  real        vtune = 0.6;
  logic [2:0] band = 3'd0;
  real        v_i, v_q, amplitude, freq_hz;
  logic       div_out, order_out;

  akavco_model #(.STEP(STEP)) dut (
      .en(en), .test_en(test_en), .vtune(vtune), .band(band),
      .v_i(v_i), .v_q(v_q), .amplitude(amplitude), .freq_hz(freq_hz),
      .div_out(div_out), .order_out(order_out));

  // frequency from CYCLES upward crossings of v_i, interpolated between steps
  task automatic measure(output real hertz);
    real last_v, first, last;
    int  count;
    count  = 0;
    last_v = v_i;
    while (count <= CYCLES) begin
      #(STEP);
      if (last_v < 0.0 && v_i >= 0.0) begin
        last = $realtime - STEP + STEP * -last_v / (v_i - last_v);
        if (count == 0) first = last;
        count++;
      end
      last_v = v_i;
    end
    hertz = CYCLES / ((last - first) * 1.0e-9);
  endtask

  real hertz;
  int  points;

  initial begin
    #1 en = 1'b1;
    #(SETTLE);
    for (int code = 0; code < 8; code++) begin
      band   = code[2:0];
      points = int'((VTUNE_HI - VTUNE_LO) / VTUNE_ST + 0.5);
      for (int k = 0; k <= points; k++) begin
        vtune = VTUNE_LO + k * VTUNE_ST;
        #(HOLD);
        measure(hertz);
        $display("sweep %0d %.3f %.6f", code, vtune, hertz * 1.0e-6);
      end
    end
    $finish;
  end

endmodule
