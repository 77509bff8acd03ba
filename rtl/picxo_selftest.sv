`timescale 1ns/1ps

// Production self-test of PICXO. A rising start raises test_mode, which drops the core
// to 0.4 times its current, waits 2^16 tck periods for the crystal to settle there, and
// then counts rising clk_xo edges over exactly 16 tck periods, so pass is set only when
// the count is 254 to 258. test_mode falls as done rises and stays low outside a run,
// while done and pass hold their result until the next start or reset. rst_n clears
// both sides at once and is released on each side by its own clock.
module picxo_selftest (
  input  logic tck,
  input  logic rst_n,
  input  logic start,
  input  logic clk_xo,
  output logic test_mode,
  output logic done,
  output logic pass
);

  // The wait is long because a core that cannot sustain in test mode still clocks on the
  // crystal's stored energy, whose envelope decays with 2 Lm / (Rm - Rneg), 12 ms at 55 ohm
  // of test-mode Rneg. After 2^16 tck only parts above about 60 ohm still clock.
  localparam int TIMER_BITS = 16;
  localparam int COUNT_BITS = 9;

  localparam logic [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(16 - 1);
  localparam logic [TIMER_BITS-1:0] ACK_LAST    = TIMER_BITS'(4 - 1);
  localparam logic [COUNT_BITS-1:0] COUNT_MIN   = COUNT_BITS'(254);
  localparam logic [COUNT_BITS-1:0] COUNT_MAX   = COUNT_BITS'(258);

  localparam logic [1:0] IDLE    = 2'd0;
  localparam logic [1:0] SETTLE  = 2'd1;
  localparam logic [1:0] WINDOW  = 2'd2;
  localparam logic [1:0] CLOSING = 2'd3;

  logic                  rst_tck_n;
  logic [1:0]            state;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0]            start_sync;
  logic                  start_last;
  logic                  window_en;
  logic                  count_clear;
  logic [1:0]            open_sync;
  logic [1:0]            close_sync;
  logic                  open_ref;
  logic                  close_ref;

  logic                  xo_clear_n;
  logic                  xo_reset_n;
  logic [1:0]            window_sync;
  logic                  window_last;
  logic                  open_toggle;
  logic                  close_toggle;
  logic [COUNT_BITS-1:0] count;

  wire start_edge = start_sync[1] & ~start_last;
  wire open_ack   = open_sync[1] ^ open_ref;
  wire close_ack  = close_sync[1] ^ close_ref;
  wire count_ok   = (count >= COUNT_MIN) && (count <= COUNT_MAX);

  // tck side: reset asserted at once, released on tck
  picxo_release_sync tck_release (.clk(tck), .clear_n(rst_n), .reset_n(rst_tck_n));

  // tck side: sequencer
  always_ff @(posedge tck or negedge rst_tck_n) begin
    if (!rst_tck_n) begin
      state       <= IDLE;
      timer       <= '0;
      start_sync  <= '0;
      start_last  <= 1'b0;
      window_en   <= 1'b0;
      count_clear <= 1'b1;
      open_sync   <= '0;
      close_sync  <= '0;
      open_ref    <= 1'b0;
      close_ref   <= 1'b0;
      test_mode   <= 1'b0;
      done        <= 1'b0;
      pass        <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
      open_sync  <= {open_sync[0], open_toggle};
      close_sync <= {close_sync[0], close_toggle};
      timer      <= timer + 1'b1;

      case (state)
        IDLE: begin
          if (start_edge) begin
            state       <= SETTLE;
            timer       <= '0;
            count_clear <= 1'b0;
            test_mode   <= 1'b1;
            done        <= 1'b0;
            pass        <= 1'b0;
          end
        end

        SETTLE: begin
          if (&timer) begin
            state     <= WINDOW;
            timer     <= '0;
            window_en <= 1'b1;
            open_ref  <= open_sync[1];
            close_ref <= close_sync[1];
          end
        end

        // A clock that never saw the window open ends the run here, before any count is read.
        WINDOW: begin
          if (timer == ACK_LAST && !open_ack) begin
            state       <= IDLE;
            window_en   <= 1'b0;
            count_clear <= 1'b1;
            test_mode   <= 1'b0;
            done        <= 1'b1;
          end else if (timer == WINDOW_LAST) begin
            state     <= CLOSING;
            timer     <= '0;
            window_en <= 1'b0;
          end
        end

        // The count is read only once the clk_xo side has seen the window close, so it has
        // been still for at least one tck period by then.
        CLOSING: begin
          if (close_ack || timer == ACK_LAST) begin
            state       <= IDLE;
            count_clear <= 1'b1;
            test_mode   <= 1'b0;
            done        <= 1'b1;
            pass        <= close_ack && count_ok;
          end
        end
      endcase
    end
  end

  // clk_xo side: clear asserted from tck, released on clk_xo
  assign xo_clear_n = rst_n & ~count_clear;

  picxo_release_sync xo_release (.clk(clk_xo), .clear_n(xo_clear_n), .reset_n(xo_reset_n));

  // clk_xo side: window synchroniser, acknowledge toggles, saturating counter
  always_ff @(posedge clk_xo or negedge xo_reset_n) begin
    if (!xo_reset_n) begin
      window_sync  <= '0;
      window_last  <= 1'b0;
      open_toggle  <= 1'b0;
      close_toggle <= 1'b0;
      count        <= '0;
    end else begin
      window_sync <= {window_sync[0], window_en};
      window_last <= window_sync[1];

      if (window_sync[1] && !window_last)
        open_toggle <= ~open_toggle;
      if (!window_sync[1] && window_last)
        close_toggle <= ~close_toggle;

      if (window_sync[1] && !(&count))
        count <= count + 1'b1;
    end
  end

endmodule

// Reset asserted with clear_n, released on the second clk edge after it
module picxo_release_sync (
  input  logic clk,
  input  logic clear_n,
  output logic reset_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)
      stages <= '0;
    else
      stages <= {stages[0], 1'b1};
  end

  assign reset_n = stages[1];

endmodule
