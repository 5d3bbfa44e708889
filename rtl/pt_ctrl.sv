`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// pt_ctrl.sv   conversion control and scan-out frame
// ------------------------------------------------------------------------------------------
module pt_ctrl (
  input  logic clk,       // 50 MHz nominal, timed for 100 MHz, from the host
  input  logic rst_n,     // asynchronous reset, active low
  input  logic start,     // level: a conversion starts on a clk edge with start high and busy low
  input  logic win_long,  // window: 0 = 256 clk cycles, 1 = 4096
  input  logic range_hi,  // bias range for the temperature ring, latched at start
  input  logic tclk,      // temperature ring clock
  input  logic rclk,      // reference ring clock
  output logic ring_en,   // enable of both rings
  output logic range,     // latched range_hi, steady while busy
  output logic busy,      // high from the accepted start until the frame is loaded
  output logic scan_out,  // frame MSB
  input  logic scan_en,   // shift the frame on each clk edge
  input  logic scan_in    // enters behind the frame (chained path)
);
  localparam int unsigned SETTLE_CYCLES  = 128;   // 1.28 us at 100 MHz: one lap of a 1 MHz ring
  localparam int unsigned WIN_SHORT      = 256;   // 2.56 us at 100 MHz, 5.12 us at 50 MHz
  localparam int unsigned WIN_LONG       = 4096;  // 40.96 us at 100 MHz, 81.92 us at 50 MHz
  localparam int unsigned RING_OFF_MIN   = 128;   // 1.28 us at 100 MHz: one lap of a 1 MHz ring
  localparam int unsigned TIMEOUT_CYCLES = 1024;  // 10.24 us at 100 MHz: 10 edges of a 1 MHz ring
  localparam int unsigned FRAME_BITS     = 36;

  localparam logic [11:0] SETTLE_LAST  = 12'(SETTLE_CYCLES - 1);
  localparam logic [11:0] WSHORT_LAST  = 12'(WIN_SHORT - 1);
  localparam logic [11:0] WLONG_LAST   = 12'(WIN_LONG - 1);
  localparam logic [11:0] TIMEOUT_LAST = 12'(TIMEOUT_CYCLES - 1);
  localparam logic [7:0]  OFF_DONE     = 8'(RING_OFF_MIN);

  typedef enum logic [2:0] {
    S_IDLE,    // waiting for start
    S_CLEAR,   // ring domains held cleared until ring_en has been low long enough
    S_ENABLE,  // clear released: raise ring_en
    S_SETTLE,  // rings running, window shut
    S_WINDOW,  // window open
    S_DRAIN,   // window shut, waiting for both ring domains (or the time-out)
    S_LOAD,    // frame loaded from the still counters
    S_STOP     // ring_en and busy dropped
  } state_t;

  logic        rst_ni;      // clk-domain reset: asserted asynchronously, released on clk
  state_t      state;
  logic [11:0] tmr;         // settle, window and time-out timer
  logic [7:0]  off_cnt;     // clk cycles with ring_en low, saturating at RING_OFF_MIN
  logic        ring_clr_n;  // asynchronous clear of the ring domains, a flop output
                            // (the rings are stopped while cleared, so a synchronous clear would never act)
  logic        win;         // counting window
  logic        range_q, wl_q, timeout_q;
  logic        seen_t, seen_r;            // ring domain has reported the window open
  logic        ack_t, ack_r;              // ring-domain reports
  logic        ack_t_s, ack_r_s;          // the same, synchronised to clk
  logic [15:0] count_t, count_r;
  logic        ovf_t, ovf_r;
  logic        done_t, done_r;
  logic [FRAME_BITS-1:0] frame;

  // ---- Reset synchroniser ----
  pt_sync u_rst_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_ni));

  // ---- Ring domains ----
  pt_ring_counter u_cnt_t (.rclk(tclk), .clr_n(ring_clr_n), .win(win),
                           .count(count_t), .ovf(ovf_t), .ack(ack_t));
  pt_ring_counter u_cnt_r (.rclk(rclk), .clr_n(ring_clr_n), .win(win),
                           .count(count_r), .ovf(ovf_r), .ack(ack_r));

  pt_sync u_ack_t_sync (.clk(clk), .rst_n(rst_ni), .d(ack_t), .q(ack_t_s));
  pt_sync u_ack_r_sync (.clk(clk), .rst_n(rst_ni), .d(ack_r), .q(ack_r_s));

  // A domain is done once it has reported the window open and then closed.
  assign done_t = seen_t & ~ack_t_s;
  assign done_r = seen_r & ~ack_r_s;

  // ---- ring_en low time ----
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni)                 off_cnt <= '0;
    else if (ring_en)            off_cnt <= '0;
    else if (off_cnt != OFF_DONE) off_cnt <= off_cnt + 8'd1;
  end

  // ---- Sequence ----
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state      <= S_IDLE;
      tmr        <= '0;
      ring_clr_n <= 1'b0;  // ring domains held cleared from reset to the first conversion
      ring_en    <= 1'b0;
      busy       <= 1'b0;
      win        <= 1'b0;
      range_q    <= 1'b0;
      wl_q       <= 1'b0;
      timeout_q  <= 1'b0;
      seen_t     <= 1'b0;
      seen_r     <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          if (start) begin
            busy       <= 1'b1;
            range_q    <= range_hi;
            wl_q       <= win_long;
            ring_clr_n <= 1'b0;
            timeout_q  <= 1'b0;
            seen_t     <= 1'b0;
            seen_r     <= 1'b0;
            state      <= S_CLEAR;
          end
        end
        S_CLEAR: begin
          if (off_cnt == OFF_DONE) begin
            ring_clr_n <= 1'b1;
            state      <= S_ENABLE;
          end
        end
        S_ENABLE: begin
          ring_en <= 1'b1;
          tmr     <= '0;
          state   <= S_SETTLE;
        end
        S_SETTLE: begin
          if (tmr == SETTLE_LAST) begin
            win   <= 1'b1;
            tmr   <= '0;
            state <= S_WINDOW;
          end else begin
            tmr <= tmr + 12'd1;
          end
        end
        S_WINDOW: begin
          seen_t <= seen_t | ack_t_s;
          seen_r <= seen_r | ack_r_s;
          if (tmr == (wl_q ? WLONG_LAST : WSHORT_LAST)) begin
            win   <= 1'b0;
            tmr   <= '0;
            state <= S_DRAIN;
          end else begin
            tmr <= tmr + 12'd1;
          end
        end
        S_DRAIN: begin
          seen_t <= seen_t | ack_t_s;
          seen_r <= seen_r | ack_r_s;
          if (done_t && done_r) begin
            state <= S_LOAD;
          end else if (tmr == TIMEOUT_LAST) begin
            timeout_q <= 1'b1;
            state     <= S_LOAD;
          end else begin
            tmr <= tmr + 12'd1;
          end
        end
        S_LOAD: begin
          state <= S_STOP;  // the frame register loads on this edge (below)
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

  // ---- Frame ----
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni)
      frame <= '0;
    else if (state == S_LOAD)
      frame <= {count_t, count_r, range_q, wl_q, ovf_t | ovf_r, timeout_q};
    else if (scan_en)
      frame <= {frame[FRAME_BITS-2:0], scan_in};
  end

  assign scan_out = frame[FRAME_BITS-1];
  assign range    = range_q;
endmodule
