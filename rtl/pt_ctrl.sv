`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// pt_ctrl.sv   conversion sequence of a chain of probes
// ------------------------------------------------------------------------------------------
module pt_ctrl (
  input  logic clk,       // 50 MHz nominal, timed for 100 MHz, from the host
  input  logic rst_n,     // asynchronous reset, active low
  input  logic start,     // level: a conversion starts on a clk edge with start high and busy low
  input  logic win_long,  // window: 0 = 256 clk cycles, 1 = 4096
  input  logic range_hi,  // bias range for the temperature ring, latched at start
  input  logic bias_on,   // host: hold the bias up between conversions
  input  logic done,      // the chain's done: the last head's done_out (every head's flag ANDed)
  output logic ring_en,   // enable of both rings of every probe
  output logic bias_en,   // power-up of every probe's bias cell and mirror
  output logic range,     // latched range_hi, steady while busy: every pt_analog and pt_head
  output logic win_len,   // latched win_long, for every head's frame
  output logic busy,      // high from the accepted start until the frames are loaded
  output logic clear_n,   // to every head: clears the ring domains and the done flags
  output logic window,    // to every head: counting window
  output logic load       // to every head: one clk cycle, the frames load (a falling-edge flop)
);
  localparam int unsigned SETTLE_CYCLES  = 128;   // 1.28 us at 100 MHz: one lap of a 1 MHz ring
  localparam int unsigned WIN_SHORT      = 256;   // 2.56 us at 100 MHz, 5.12 us at 50 MHz
  localparam int unsigned WIN_LONG       = 4096;  // 40.96 us at 100 MHz, 81.92 us at 50 MHz
  localparam int unsigned RING_OFF_MIN   = 128;   // 1.28 us at 100 MHz: one lap of a 1 MHz ring
  localparam int unsigned TIMEOUT_CYCLES = 1024;  // 10.24 us at 100 MHz: 10 edges of a 1 MHz ring
  localparam int unsigned WAKE_CYCLES    = 64;    // 0.64 us at 100 MHz: twice the wake bench's worst

  localparam logic [11:0] SETTLE_LAST  = 12'(SETTLE_CYCLES - 1);
  localparam logic [11:0] WSHORT_LAST  = 12'(WIN_SHORT - 1);
  localparam logic [11:0] WLONG_LAST   = 12'(WIN_LONG - 1);
  localparam logic [11:0] TIMEOUT_LAST = 12'(TIMEOUT_CYCLES - 1);
  localparam logic [7:0]  OFF_DONE     = 8'(RING_OFF_MIN);
  localparam int unsigned WAKE_BITS    = $clog2(WAKE_CYCLES + 1);
  localparam logic [WAKE_BITS-1:0] WAKE_DONE = WAKE_BITS'(WAKE_CYCLES);

  typedef enum logic [2:0] {
    S_IDLE,    // waiting for start
    S_CLEAR,   // ring domains held cleared until the ring-off time and the wake are over
    S_ENABLE,  // clear released: raise ring_en
    S_SETTLE,  // rings running, window shut
    S_WINDOW,  // window open
    S_DRAIN,   // window shut, waiting for the chain's done (or the time-out)
    S_LOAD,    // frames loaded from the still counters
    S_STOP     // ring_en and busy dropped
  } state_t;

  logic        rst_ni;      // clk-domain reset: asserted asynchronously, released on clk
  state_t      state;
  logic [11:0] tmr;         // settle, window and time-out timer
  logic [7:0]  off_cnt;     // clk cycles with ring_en low, saturating at RING_OFF_MIN
  logic [7:0]  off_next;
  logic [WAKE_BITS-1:0] wake_cnt;  // clk cycles with bias_en high, saturating at WAKE_CYCLES
  logic        accept;      // a start taken on this edge
  logic        done_s;      // the chain's done through two flops: the AND chain runs across
                            // the die and its heads' clocks are skewed
  logic        load_q;      // load as the sequence sets it, on the rising edge

  // ---- Reset synchroniser ----
  pt_sync u_rst_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_ni));

  // ---- Chain's done ----
  pt_sync u_done_sync (.clk(clk), .rst_n(rst_ni), .d(done), .q(done_s));

  // ---- ring_en low time ----
  always_comb begin
    if (ring_en)                  off_next = '0;
    else if (off_cnt != OFF_DONE) off_next = off_cnt + 8'd1;
    else                          off_next = off_cnt;
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) off_cnt <= '0;
    else         off_cnt <= off_next;
  end

  // ---- Bias ----
  // bias_en falls on the edge that completes ring_en's low time, unless a start taken on
  // that same edge, busy or bias_on holds it, so a start during the ring-off wait finds the
  // bias still up and its wake count kept.
  assign accept = start && state == S_IDLE;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni)                        bias_en <= 1'b0;
    else if (bias_on || busy || accept) bias_en <= 1'b1;
    else if (off_next == OFF_DONE)      bias_en <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni)                    wake_cnt <= '0;
    else if (!bias_en)              wake_cnt <= '0;
    else if (wake_cnt != WAKE_DONE) wake_cnt <= wake_cnt + 1'b1;
  end

  // ---- Sequence ----
  // clear_n is a flop output: the rings are stopped while it is low, so the ring domains take
  // it as an asynchronous clear, and it is released only while ring_en holds them stopped.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state   <= S_IDLE;
      tmr     <= '0;
      clear_n <= 1'b0;  // ring domains held cleared from reset to the first conversion
      ring_en <= 1'b0;
      busy    <= 1'b0;
      window  <= 1'b0;
      load_q  <= 1'b0;
      range   <= 1'b0;
      win_len <= 1'b0;
    end else begin
      load_q <= 1'b0;
      case (state)
        S_IDLE: begin
          if (accept) begin
            busy    <= 1'b1;
            range   <= range_hi;
            win_len <= win_long;
            clear_n <= 1'b0;
            state   <= S_CLEAR;
          end
        end
        S_CLEAR: begin
          if (off_cnt == OFF_DONE && wake_cnt == WAKE_DONE) begin
            clear_n <= 1'b1;
            state   <= S_ENABLE;
          end
        end
        S_ENABLE: begin
          ring_en <= 1'b1;
          tmr     <= '0;
          state   <= S_SETTLE;
        end
        S_SETTLE: begin
          if (tmr == SETTLE_LAST) begin
            window <= 1'b1;
            tmr    <= '0;
            state  <= S_WINDOW;
          end else begin
            tmr <= tmr + 12'd1;
          end
        end
        S_WINDOW: begin
          if (tmr == (win_len ? WLONG_LAST : WSHORT_LAST)) begin
            window <= 1'b0;
            tmr    <= '0;
            state  <= S_DRAIN;
          end else begin
            tmr <= tmr + 12'd1;
          end
        end
        S_DRAIN: begin
          // Every head's done is low here: cleared at start, it rises only once its reports
          // have fallen after the window, which takes several clk cycles after window falls.
          if (done_s || tmr == TIMEOUT_LAST) begin
            load_q <= 1'b1;  // a head whose flag is still low marks its own frame timed out
            state  <= S_LOAD;
          end else begin
            tmr <= tmr + 12'd1;
          end
        end
        S_LOAD: begin
          state <= S_STOP;  // every head's frame loads on this edge
        end
        S_STOP: begin
          ring_en <= 1'b0;
          busy    <= 1'b0;
          state   <= S_IDLE;
        end
        default: state <= S_IDLE;
      endcase
    end
  end

  // ---- Load, half a cycle late ----
  // Every head loads its frame on its own rising edge. A rising-edge load would race those
  // edges wherever a head's clk lags by about pt_ctrl's clock-to-output delay, and some of a
  // frame's flops could load while others shift; from the falling edge it is steady for half
  // a period either side of the heads' edges.
  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) load <= 1'b0;
    else         load <= load_q;
  end
endmodule
