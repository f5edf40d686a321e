// ============================================================================
// akavco_test.sv   Akavco test logic, frequency count and quadrature order
// ============================================================================

`timescale 1ns / 1ps

module akavco_test (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       div_clk,
    input  logic       order_in,
    output logic [7:0] count,
    output logic       order,
    output logic       done,
    output logic       window
);

  // --------------------------------------------------------------------------
  // Sequence lengths, states and signals
  // --------------------------------------------------------------------------

  localparam logic [3:0] SETTLE_LAST = 4'd1;    // 2 cycles
  localparam logic [3:0] WINDOW_LAST = 4'd15;   // 16 cycles
  localparam logic [3:0] DRAIN_LAST  = 4'd2;    // 3 cycles

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    GATE   = 3'd2,
    DRAIN  = 3'd3,
    HOLD   = 3'd4
  } state_t;

  logic       start_meta;
  logic       start_sync;
  logic       start_last;
  logic       order_meta;
  logic       order_sync;
  state_t     state;
  logic [3:0] ticks;
  logic       clear;

  logic       accept;
  logic       capture;

  logic       div_clear_n;
  logic       window_meta;
  logic       window_sync;
  logic [7:0] div_count;

  // --------------------------------------------------------------------------
  // Reference domain
  // --------------------------------------------------------------------------

  // start synchroniser and edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end
  end

  // order synchroniser
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      order_meta <= 1'b0;
      order_sync <= 1'b0;
    end else begin
      order_meta <= order_in;
      order_sync <= order_meta;
    end
  end

  assign accept  = start_sync && !start_last && (state == IDLE || state == HOLD);
  assign capture = (state == DRAIN) && (ticks == 4'd0);

  // Sequencer
  // clear is a one-cycle pulse in the first settle cycle, so the counter's
  // asynchronous clear is released a full reference cycle before window rises.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      ticks  <= 4'd0;
      window <= 1'b0;
      clear  <= 1'b0;
    end else begin
      clear <= 1'b0;
      case (state)
        IDLE, HOLD: begin
          if (accept) begin
            state <= SETTLE;
            ticks <= SETTLE_LAST;
            clear <= 1'b1;
          end
        end

        SETTLE: begin
          if (ticks == 4'd0) begin
            state  <= GATE;
            ticks  <= WINDOW_LAST;
            window <= 1'b1;
          end else begin
            ticks <= ticks - 4'd1;
          end
        end

        GATE: begin
          if (ticks == 4'd0) begin
            state  <= DRAIN;
            ticks  <= DRAIN_LAST;
            window <= 1'b0;
          end else begin
            ticks <= ticks - 4'd1;
          end
        end

        DRAIN: begin
          if (ticks == 4'd0) begin
            state <= HOLD;
          end else begin
            ticks <= ticks - 4'd1;
          end
        end

        default: begin
          state  <= IDLE;
          ticks  <= 4'd0;
          window <= 1'b0;
        end
      endcase
    end
  end

  // Result registers
  // div_count has been still for at least 3 reference cycles at capture, so
  // it is sampled here as a static bus without a synchroniser.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 8'd0;
      order <= 1'b0;
      done  <= 1'b0;
    end else if (accept) begin
      done <= 1'b0;
    end else if (capture) begin
      count <= div_count;
      order <= order_sync;
      done  <= 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Divided-clock domain
  // --------------------------------------------------------------------------

  // The clear is gated from a pin and a register only, so it cannot glitch.
  assign div_clear_n = rst_n && !clear;

  // window synchroniser
  always_ff @(posedge div_clk or negedge div_clear_n) begin
    if (!div_clear_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
    end
  end

  // Edge counter, saturating
  always_ff @(posedge div_clk or negedge div_clear_n) begin
    if (!div_clear_n) begin
      div_count <= 8'd0;
    end else if (window_sync && div_count != 8'hFF) begin
      div_count <= div_count + 8'd1;
    end
  end

endmodule
