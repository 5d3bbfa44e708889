`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// tb_model_chain.sv   a chain of model probes read through pt_ctrl
// ------------------------------------------------------------------------------------------
module tb_model_chain #(
  parameter PARAMS  = "model/params/typical.par",
  parameter N_HEADS = 4
);
  // ---- Constants ----
  localparam real CLK_NS       = 20.0;
  localparam real VDD          = 1.2;
  localparam int  FRAME_BITS   = 36;
  localparam int  CHAIN_BITS   = FRAME_BITS * N_HEADS;
  localparam int  MAX_WORDS    = N_HEADS + 2;
  localparam int  RESET_CYCLES = 4;
  // beyond pt_ctrl's wake: settle 128, long window 4096 and the drain's time-out 1024, with
  // margin
  localparam int  BUSY_LIMIT   = 6000;

  // ---- Host ----
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, win_long = 1'b1, range_hi = 1'b0;
  logic scan_en = 1'b0, scan_in = 1'b0;
  logic bias_on = 1'b0;   // the bias wakes for every conversion, as the host reads in between

  always #(CLK_NS / 2.0) clk = ~clk;

  // ---- Chain ----
  wire ring_en, bias_en, range, busy, scan_out;
  wire win_len, clear_n, window, load;
  wire [N_HEADS-1:0] tclk, rclk, head_scan_out;
  wire [N_HEADS:0]   done_link, scan_link;
  real temp_h [0:N_HEADS-1];

  assign done_link[0] = 1'b1;
  assign scan_link[0] = scan_in;
  assign scan_out     = head_scan_out[N_HEADS-1];

  pt_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
                  .range_hi(range_hi), .bias_on(bias_on), .done(done_link[N_HEADS]),
                  .ring_en(ring_en), .bias_en(bias_en), .range(range), .win_len(win_len),
                  .busy(busy), .clear_n(clear_n), .window(window), .load(load));

  for (genvar k = 0; k < N_HEADS; k++) begin : head
    initial temp_h[k] = 27.0;

    pt_analog_model #(.PARAMS(PARAMS)) model (
      .vdd(VDD), .temp_c(temp_h[k]), .range(range), .en(ring_en), .bias_en(bias_en),
      .tclk(tclk[k]), .rclk(rclk[k]));

    pt_head u_head (.clk(clk), .rst_n(rst_n), .tclk(tclk[k]), .rclk(rclk[k]),
                    .clear_n(clear_n), .window(window), .load(load), .range(range),
                    .win_len(win_len), .done_in(done_link[k]), .done_out(done_link[k+1]),
                    .scan_en(scan_en), .scan_in(scan_link[k]),
                    .scan_out(head_scan_out[k]), .scan_next(scan_link[k+1]));
  end

  // ---- Line of the points file ----
  string  words [0:MAX_WORDS-1];
  integer n_words;

  task automatic split(input string line);
    string word;
    byte   c;
    n_words = 0;
    word    = "";
    for (int i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : " ";
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word.len() > 0) begin
          if (n_words < MAX_WORDS) words[n_words] = word;
          n_words = n_words + 1;
        end
        word = "";
      end else begin
        word = {word, c};
      end
    end
  endtask

  task automatic parse_point(input string line, input integer number);
    string rest;
    real   value;
    split(line);
    if (n_words != N_HEADS + 1)
      $fatal(1, "tb_model_chain: line %0d has %0d fields, range and %0d temperatures expected",
             number, n_words, N_HEADS);
    if (words[0] == "0")      range_hi = 1'b0;
    else if (words[0] == "1") range_hi = 1'b1;
    else $fatal(1, "tb_model_chain: line %0d: range %0s is not 0 or 1", number, words[0]);
    for (int k = 0; k < N_HEADS; k++) begin
      if ($sscanf(words[k + 1], "%f%s", value, rest) != 1)
        $fatal(1, "tb_model_chain: line %0d: %0s is not a temperature", number, words[k + 1]);
      temp_h[k] = value;
    end
  endtask

  // ---- One conversion ----
  task automatic convert(input integer number);
    integer cycles;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (busy !== 1'b1) $fatal(1, "tb_model_chain: conversion %0d: busy did not rise", number);

    cycles = 0;
    while (busy !== 1'b0) begin
      @(negedge clk);
      cycles = cycles + 1;
      if (cycles > u_ctrl.WAKE_CYCLES + BUSY_LIMIT)
        $fatal(1, "tb_model_chain: conversion %0d: busy high after %0d clk cycles", number,
               u_ctrl.WAKE_CYCLES + BUSY_LIMIT);
    end
  endtask

  // ---- Chain read ----
  // scan_out is the last head's flop and changes on the rising edge, so each bit is taken at
  // the falling edge before the rising edge that shifts it out; sample 0 precedes scan_en.
  task automatic read_chain(output string bits);
    bits = "";
    for (int n = 0; n < CHAIN_BITS; n++) begin
      case (scan_out)
        1'b0:    bits = {bits, "0"};
        1'b1:    bits = {bits, "1"};
        default: bits = {bits, "x"};
      endcase
      scan_en = (n < CHAIN_BITS - 1);
      @(negedge clk);
    end
  endtask

  // ---- Sequence ----
  initial begin
    string  points_file, line, bits;
    integer fd, got, lines, conversions;

    if (!$value$plusargs("points=%s", points_file)) $fatal(1, "tb_model_chain: no +points");
    fd = $fopen(points_file, "r");
    if (fd == 0) $fatal(1, "tb_model_chain: no points file %0s", points_file);

    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);

    lines       = 0;
    conversions = 0;
    while (!$feof(fd)) begin
      got = $fgets(line, fd);
      if (got > 0) begin
        lines = lines + 1;
        parse_point(line, lines);
        convert(lines);
        read_chain(bits);
        $display("stream %0d %0s", range_hi, bits);
        conversions = conversions + 1;
      end
    end
    $fclose(fd);
    $display("done %0d", conversions);
    $finish(0);
  end
endmodule
