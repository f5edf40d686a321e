// ============================================================================
// akavco_test_tb.sv   Test logic against the oscillator model
// ============================================================================

`timescale 1ns / 1ps

module akavco_test_tb;

  // --------------------------------------------------------------------------
  // Timing and limits
  // --------------------------------------------------------------------------

  localparam real REF_HALF     = 100.0;    // ns, 5 MHz reference
  localparam real BENCH_HALF   = 4.0;      // ns, 125 MHz
  localparam real MODEL_STEP   = 0.05;     // ns
  localparam real COUNT_PER_HZ = 0.4e-6;   // 16 reference cycles over the divide-by-8
  localparam int  SETTLE       = 3;        // reference cycles after a change of tuning
  localparam int  DONE_LIMIT   = 40;       // reference cycles from start to done
  localparam int  WINDOW_LIMIT = 10;       // reference cycles from start to window
  localparam int  RING_LIMIT   = 50;       // reference cycles for the tank to ring down
  localparam int  RUN_LIMIT    = 1500;     // reference cycles for the whole bench

  typedef enum logic [1:0] {
    FROM_MAIN,
    FROM_SWAPPED,
    FROM_BENCH
  } source_t;

  // --------------------------------------------------------------------------
  // Stimulus, models and logic
  // --------------------------------------------------------------------------

  logic       ref_clk   = 1'b0;
  logic       bench_clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       en;
  logic       en_swapped;
  logic       test_en;
  real        vtune;
  logic [2:0] band;
  source_t    source;

  real        main_v_i, main_v_q, main_amplitude, main_freq;
  logic       main_div, main_order;
  real        swapped_v_i, swapped_v_q, swapped_amplitude, swapped_freq;
  logic       swapped_div, swapped_order;

  logic       div_clk;
  logic       order_in;
  logic [7:0] count;
  logic       order;
  logic       done;
  logic       window;

  always #(REF_HALF) ref_clk = ~ref_clk;
  always #(BENCH_HALF) bench_clk = ~bench_clk;

  akavco_model #(.MODE(1), .STEP(MODEL_STEP)) model (
      .en        (en),
      .test_en   (test_en),
      .vtune     (vtune),
      .band      (band),
      .v_i       (main_v_i),
      .v_q       (main_v_q),
      .amplitude (main_amplitude),
      .freq_hz   (main_freq),
      .div_out   (main_div),
      .order_out (main_order)
  );

  // Q-leading mode for the order case, left disabled otherwise
  akavco_model #(.MODE(-1), .STEP(MODEL_STEP)) swapped (
      .en        (en_swapped),
      .test_en   (test_en),
      .vtune     (vtune),
      .band      (band),
      .v_i       (swapped_v_i),
      .v_q       (swapped_v_q),
      .amplitude (swapped_amplitude),
      .freq_hz   (swapped_freq),
      .div_out   (swapped_div),
      .order_out (swapped_order)
  );

  // The bench clock stands in for the divider only in the saturation case,
  // because the model cannot run fast enough to pass 255 edges in a window.
  always_comb begin
    case (source)
      FROM_SWAPPED: begin
        div_clk  = swapped_div;
        order_in = swapped_order;
      end
      FROM_BENCH: begin
        div_clk  = bench_clk;
        order_in = 1'b0;
      end
      default: begin
        div_clk  = main_div;
        order_in = main_order;
      end
    endcase
  end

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
  // Monitors
  // --------------------------------------------------------------------------

  int  done_rises = 0;
  int  window_samples;
  real freq_sum;

  always @(posedge done) done_rises++;

  // model frequency over the window, for the expected count
  always @(posedge ref_clk) begin
    if (window === 1'b1) begin
      window_samples++;
      freq_sum += (source == FROM_SWAPPED) ? swapped_freq : main_freq;
    end
  end

  // --------------------------------------------------------------------------
  // Checks and reporting
  // --------------------------------------------------------------------------

  int    failures = 0;
  string findings;

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      // Icarus 13 drops a string chosen by ?: here, so an if is used.
      if (findings.len() == 0) findings = what;
      else findings = {findings, ", ", what};
    end
  endfunction

  task automatic close_case(input string name);
    if (findings.len() == 0) $display("case %s: PASS", name);
    else $display("case %s: FAIL (%s)", name, findings);
    findings = "";
  endtask

  // count within one of the model frequency over the window
  function automatic void check_count(input string label = "count");
    real expected;
    if (window_samples == 0) begin
      check(1'b0, $sformatf("no window was seen for the %s", label));
    end else begin
      expected = freq_sum / window_samples * COUNT_PER_HZ;
      check(count >= expected - 1.0 && count <= expected + 1.0,
            $sformatf("%s %0d against %.2f within 1", label, count, expected));
    end
  endfunction

  // --------------------------------------------------------------------------
  // Sequencing tasks
  // --------------------------------------------------------------------------

  task automatic pulse_start();
    @(negedge ref_clk);
    start = 1'b1;
    repeat (2) @(negedge ref_clk);
    start = 1'b0;
  endtask

  task automatic wait_window(output bit seen);
    seen = 1'b0;
    for (int cycle = 0; cycle < WINDOW_LIMIT && !seen; cycle++) begin
      @(posedge ref_clk);
      #1 seen = (window === 1'b1);
    end
    if (!seen) check(1'b0, $sformatf("no window within %0d reference cycles", WINDOW_LIMIT));
  endtask

  task automatic wait_done(input int mark, output bit seen);
    seen = 1'b0;
    for (int cycle = 0; cycle < DONE_LIMIT && !seen; cycle++) begin
      @(posedge ref_clk);
      #1 seen = (done_rises > mark);
    end
    if (!seen) check(1'b0, $sformatf("no done within %0d reference cycles", DONE_LIMIT));
  endtask

  task automatic measure(output bit finished);
    int mark;
    mark           = done_rises;
    window_samples = 0;
    freq_sum       = 0.0;
    pulse_start();
    wait_done(mark, finished);
  endtask

  task automatic retune(input int code, input real tune);
    band  = code[2:0];
    vtune = tune;
    repeat (SETTLE) @(posedge ref_clk);
  endtask

  task automatic count_case(input int code, input real tune);
    bit finished;
    retune(code, tune);
    measure(finished);
    if (finished) check_count();
    close_case($sformatf("count_band%0d_vtune%.1f", code, tune));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  bit finished;
  bit seen;
  int mark;

  initial begin
    findings   = "";
    rst_n      = 1'b0;
    start      = 1'b0;
    en         = 1'b1;
    en_swapped = 1'b0;
    test_en    = 1'b1;
    vtune      = 0.6;
    band       = 3'd5;
    source     = FROM_MAIN;
    // The model's divider and order sampler clear only on a falling test_en,
    // so test_en falls after time 0 to give div_clk a known start.
    @(negedge ref_clk);
    test_en = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n   = 1'b1;
    test_en = 1'b1;

    // counts over band codes and tuning
    count_case(0, 0.2);
    count_case(3, 0.6);
    count_case(5, 0.6);
    count_case(7, 1.0);
    count_case(7, 0.2);

    // order, I leading
    retune(5, 0.6);
    measure(finished);
    if (finished) begin
      check(order === 1'b1, $sformatf("order %b against 1", order));
      check_count();
    end
    close_case("order_i_leads");

    // order, Q leading
    en_swapped = 1'b1;
    source     = FROM_SWAPPED;
    repeat (SETTLE) @(posedge ref_clk);
    measure(finished);
    if (finished) begin
      check(order === 1'b0, $sformatf("order %b against 0", order));
      check_count();
    end
    close_case("order_q_leads");
    source     = FROM_MAIN;
    en_swapped = 1'b0;
    repeat (SETTLE) @(posedge ref_clk);

    // dead oscillator after a good count, no reset between
    measure(finished);
    if (finished) check_count("count before the stop");
    en   = 1'b0;
    seen = 1'b0;
    for (int cycle = 0; cycle < RING_LIMIT && !seen; cycle++) begin
      @(posedge ref_clk);
      seen = main_amplitude < model.square_min;
    end
    check(seen, $sformatf("amplitude %.3g V still above %.3g V after %0d reference cycles",
                          main_amplitude, model.square_min, RING_LIMIT));
    measure(finished);
    if (finished) check(count === 8'd0, $sformatf("count after the stop %0d against 0", count));
    close_case("dead_oscillator");
    en = 1'b1;
    repeat (SETTLE) @(posedge ref_clk);

    // saturation, bench clock on div_clk
    source = FROM_BENCH;
    measure(finished);
    if (finished) check(count === 8'd255, $sformatf("count %0d against 255", count));
    close_case("saturation");
    source = FROM_MAIN;
    repeat (SETTLE) @(posedge ref_clk);

    // start again inside a running window
    mark           = done_rises;
    window_samples = 0;
    freq_sum       = 0.0;
    pulse_start();
    wait_window(seen);
    if (seen) begin
      repeat (4) @(posedge ref_clk);
      pulse_start();
      wait_done(mark, finished);
      if (finished) begin
        check_count();
        repeat (DONE_LIMIT) @(posedge ref_clk);
        check(done_rises - mark == 1, $sformatf("%0d done rises against 1", done_rises - mark));
        check(done === 1'b1, "done fell after the measurement");
      end
    end
    close_case("start_in_window");

    // reset inside a window, then a good measurement
    pulse_start();
    wait_window(seen);
    if (seen) begin
      repeat (5) @(posedge ref_clk);
      #(REF_HALF / 3) rst_n = 1'b0;
      #1 check({count, order, done, window} === 11'd0,
               $sformatf("count %0d order %b done %b window %b in reset against zeros",
                         count, order, done, window));
      repeat (2) @(posedge ref_clk);
      #1 check({count, order, done, window} === 11'd0,
               $sformatf("count %0d order %b done %b window %b on clocks in reset against zeros",
                         count, order, done, window));
      @(negedge ref_clk) rst_n = 1'b1;
      measure(finished);
      if (finished) check_count();
    end
    close_case("reset_in_window");

    // start rising in the same time step as a reference edge
    mark           = done_rises;
    window_samples = 0;
    freq_sum       = 0.0;
    @(posedge ref_clk) start = 1'b1;
    repeat (2) @(posedge ref_clk);
    start = 1'b0;
    wait_done(mark, finished);
    if (finished) check_count();
    close_case("start_on_edge");

    $display("failures = %0d", failures);
    $finish;
  end

  // Every wait above is bounded, so this catches only a stuck sequence.
  initial begin
    repeat (RUN_LIMIT) @(posedge ref_clk);
    $display("case watchdog: FAIL (bench still running after %0d reference cycles)", RUN_LIMIT);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
