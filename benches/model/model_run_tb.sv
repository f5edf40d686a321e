// ============================================================================
// model_run_tb.sv   Model start-up at one band code and vtune
// ============================================================================

`timescale 1ns / 1ps

module model_run_tb;

  localparam real ENABLE = 100.0;   // ns
  localparam real FROM   = 450.0;
  localparam real STOP   = 600.0;
  localparam real STEP   = 0.02;

  logic       en = 1'b0;
  logic       test_en = 1'b0;
  real        vtune;
  logic [2:0] band;
  real        v_i, v_q, amplitude, freq_hz;
  logic       div_out, order_out;

  akavco_model #(.STEP(STEP)) dut (
      .en(en), .test_en(test_en), .vtune(vtune), .band(band),
      .v_i(v_i), .v_q(v_q), .amplitude(amplitude), .freq_hz(freq_hz),
      .div_out(div_out), .order_out(order_out));

  real  last_v, last_t, first_edge, last_edge, crossing;
  real  final_a, last_outside;
  int   edges, code;
  real  history_t [$];
  real  history_a [$];

  initial begin
    if (!$value$plusargs("vtune=%g", vtune)) $fatal(1, "model_run_tb: no +vtune=");
    if (!$value$plusargs("band=%d", code)) $fatal(1, "model_run_tb: no +band=");
    band = code[2:0];

    #(ENABLE) en = 1'b1;

    // envelope record and upward crossings of v_i in the settled window
    edges  = 0;
    last_v = v_i;
    last_t = $realtime;
    while ($realtime < STOP) begin
      #(STEP);
      history_t.push_back($realtime);
      history_a.push_back(amplitude);
      if ($realtime >= FROM && last_v < 0.0 && v_i >= 0.0) begin
        crossing = last_t + (STEP * -last_v / (v_i - last_v));
        if (edges == 0) first_edge = crossing;
        last_edge = crossing;
        edges++;
      end
      last_v = v_i;
      last_t = $realtime;
    end
    if (edges < 10) $fatal(1, "model_run_tb: %0d cycles in the settled window", edges);

    // settling as the benches count it, the envelope within 10% of its end value
    final_a      = amplitude;
    last_outside = ENABLE;
    foreach (history_a[k])
      if ($abs(history_a[k] - final_a) > 0.1 * final_a) last_outside = history_t[k];

    $display("model_f_hz = %.9e", (edges - 1) / ((last_edge - first_edge) * 1.0e-9));
    $display("model_amplitude_v = %.6f", final_a);
    $display("model_settle_us = %.6f", (last_outside + STEP - ENABLE) * 1.0e-3);
    $display("model_tank_pf = %.6f", dut.c_tank * 1.0e12);
    $display("model_q_loaded = %.4f", dut.q_loaded);
    $display("model_m = %.5f", dut.m_coupling);
    $finish;
  end

endmodule
