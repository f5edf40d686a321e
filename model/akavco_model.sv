// ============================================================================
// akavco_model.sv   Real-number model of the Akavco quadrature VCO
// ============================================================================

`timescale 1ns / 1ps

module akavco_model #(
    parameter int  MODE = 1,          // 1: I leads Q, the mode that start-up selects
    parameter real STEP = 0.02        // ns
) (
    input  logic       en,
    input  logic       test_en,
    input  real        vtune,
    input  logic [2:0] band,
    output real        v_i,           // differential I, ip less in (V)
    output real        v_q,           // differential Q, qp less qn (V)
    output real        amplitude,     // single-ended peak of each tank node (V)
    output real        freq_hz,
    output logic       div_out,       // squared I divided by 8
    output logic       order_out      // squared qn sampled on squared I's rising edge
);

  // --------------------------------------------------------------------------
  // Parameters of one corner, read from the file named by +model_params=
  // --------------------------------------------------------------------------

  localparam real PI       = 3.14159265358979;
  localparam int  TABLE    = 128;
  localparam int  SLICES   = 32;

  real vdd;          // supply and centre taps (V)
  real l_p;          // parallel inductance of one tank half (H)
  real n_var;        // varactors on each node
  real c_rest [8];   // node capacitance besides varactors, pad and mixer gates, by band code (F)
  real g_p;          // loss conductance of one node, inductor and loads (S)
  real i_c1;         // fundamental coupling current into one node (A)
  real phi;          // lag of the coupling path (rad)
  real growth;       // small-signal growth rate of the envelope (1/s)
  real a_final;      // settled amplitude (V)
  real kick;         // envelope of the selected mode just after enable (V)
  real square_min;   // least amplitude that toggles the squarers (V)

  real var_volts [TABLE], var_farads [TABLE];   // one varactor against gate-to-well voltage
  real load_volts [TABLE], load_farads [TABLE];   // pad and mixer gates of one node against node voltage
  int  var_points, load_points;

  task automatic read_params();
    string path, key, line;
    real   index, value;
    int    fd, fields, rest_seen, scalars;
    bit    scalar;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "akavco_model: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "akavco_model: cannot open %s", path);
    var_points = 0;
    load_points = 0;
    rest_seen  = 0;
    scalars    = 0;
    // one "name index value" a line; '#' starts a comment line
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %g %g", key, index, value);
      if (fields != 3)
        $fatal(1, "akavco_model: unreadable line in %s: %s", path, line);
      scalar = 1'b1;
      if      (key == "vdd"       ) vdd        = value;
      else if (key == "l_p"       ) l_p        = value;
      else if (key == "n_var"     ) n_var      = value;
      else if (key == "g_p"       ) g_p        = value;
      else if (key == "i_c1"      ) i_c1       = value;
      else if (key == "phi"       ) phi        = value;
      else if (key == "growth"    ) growth     = value;
      else if (key == "a_final"   ) a_final    = value;
      else if (key == "kick"      ) kick       = value;
      else if (key == "square_min") square_min = value;
      else if (key == "c_rest") begin
        c_rest[int'(index)] = value;
        rest_seen = rest_seen | (1 << int'(index));
        scalar = 1'b0;
      end else if (key == "c_var") begin
        var_volts[var_points]  = index;
        var_farads[var_points] = value;
        var_points++;
        scalar = 1'b0;
      end else if (key == "c_load") begin
        load_volts[load_points]  = index;
        load_farads[load_points] = value;
        load_points++;
        scalar = 1'b0;
      end else begin
        $fatal(1, "akavco_model: unknown parameter %s in %s", key, path);
      end
      scalars += scalar;
    end
    $fclose(fd);
    if (scalars != 10 || rest_seen != 8'hFF || var_points < 2 || load_points < 2)
      $fatal(1, "akavco_model: %s lacks parameters, band codes or capacitance tables", path);
  endtask

  // --------------------------------------------------------------------------
  // Equations
  // --------------------------------------------------------------------------

  // table 0 is the varactor's, table 1 the node load's
  function automatic real volts_at(input int which, input int k);
    return which == 0 ? var_volts[k] : load_volts[k];
  endfunction

  function automatic real farads_at(input int which, input int k);
    return which == 0 ? var_farads[k] : load_farads[k];
  endfunction

  // linear interpolation, held at the table's ends
  function automatic real lookup(input int which, input real v);
    int last, k;
    last = which == 0 ? var_points - 1 : load_points - 1;
    if (v <= volts_at(which, 0)) return farads_at(which, 0);
    if (v >= volts_at(which, last)) return farads_at(which, last);
    k = 0;
    while (volts_at(which, k + 1) < v) k++;
    return farads_at(which, k) + (farads_at(which, k + 1) - farads_at(which, k))
         * (v - volts_at(which, k)) / (volts_at(which, k + 1) - volts_at(which, k));
  endfunction

  // Large-signal capacitance of a nonlinear capacitor driven by v0 + a cos(theta):
  // the fundamental of its current over a omega, (2/pi) * integral of C sin^2 over 0..pi.
  function automatic real describing(input int which, input real v0, input real a);
    real sum, theta;
    sum = 0.0;
    for (int k = 0; k < SLICES; k++) begin
      theta = PI * (k + 0.5) / SLICES;
      sum += lookup(which, v0 + a * $cos(theta)) * $sin(theta) ** 2;
    end
    return 2.0 / SLICES * sum;
  endfunction

  function automatic real tank_capacitance(input real tune, input int code, input real a);
    return c_rest[code]
         + n_var * describing(0, vdd - tune, a)
         + describing(1, vdd, a);
  endfunction

  // The coupling's quadrature current moves the mode off the tank's resonance:
  // f = f_LC (1 +- m / 2Q), Q = omega C / g_p, m = i_c1 cos(phi) / (g_p a_final).
  real c_tank, f_lc, q_loaded, m_coupling;

  function automatic real oscillation(input real tune, input int code, input real a);
    c_tank     = tank_capacitance(tune, code, a);
    f_lc       = 1.0 / (2.0 * PI * $sqrt(l_p * c_tank));
    q_loaded   = 2.0 * PI * f_lc * c_tank / g_p;
    m_coupling = i_c1 * $cos(phi) / (g_p * a_final);
    return f_lc * (1.0 + MODE * m_coupling / (2.0 * q_loaded));
  endfunction

  // --------------------------------------------------------------------------
  // Envelope and phase
  // --------------------------------------------------------------------------
  // The envelope grows at the small-signal rate and limits at a_final,
  // da/dt = growth a (1 - (a / a_final)^2); with en low it rings down at omega / 2Q.

  real phase, dt, last_tune, last_a;
  int  last_code;
  logic sq_i, sq_qn;
  // A real divider wakes in any state; the model starts its count at 0.
  logic [2:0] divide = 3'd0;

  initial begin
    read_params();
    dt        = STEP * 1.0e-9;
    amplitude = 0.0;
    phase     = 0.0;
    last_code = -1;
    freq_hz   = oscillation(vtune, band, a_final);
    forever begin
      #(STEP);
      if (en) begin
        if (amplitude < kick) amplitude = kick;
        amplitude += growth * amplitude * (1.0 - (amplitude / a_final) ** 2) * dt;
      end else begin
        amplitude -= PI * freq_hz / q_loaded * amplitude * dt;
      end

      // the describing integrals are redone only when tuning or envelope move
      if (vtune != last_tune || band != last_code || $abs(amplitude - last_a) > 1e-3 * a_final) begin
        freq_hz   = oscillation(vtune, band, amplitude > 0.0 ? amplitude : 0.0);
        last_tune = vtune;
        last_code = band;
        last_a    = amplitude;
      end

      phase += 2.0 * PI * freq_hz * dt;
      if (phase > 2.0 * PI) phase -= 2.0 * PI;
      v_i = 2.0 * amplitude * $cos(phase);
      v_q = 2.0 * amplitude * $cos(phase - MODE * PI / 2.0);
    end
  end

  // --------------------------------------------------------------------------
  // Squarers, divider and order sampler
  // --------------------------------------------------------------------------
  // Below square_min each squarer rests at a rail, so a dead tank leaves the
  // divider and sampler still.

  always_comb begin
    sq_i  = test_en && amplitude >= square_min && v_i > 0.0;
    sq_qn = test_en && amplitude >= square_min && v_q < 0.0;
  end

  always_ff @(posedge sq_i or negedge test_en) begin
    if (!test_en) begin
      divide    <= 3'd0;
      order_out <= 1'b0;
    end else begin
      divide    <= divide + 3'd1;
      order_out <= sq_qn;
    end
  end

  assign div_out = divide[2];

endmodule
