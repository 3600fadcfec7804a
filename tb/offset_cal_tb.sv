// offset_cal_tb: self-check of rtl/offset_cal.sv alone (Icarus -g2012 and Verilator --binary).
//
// Two behavioural slicers, each with a planted offset off (in milli-LSB of its trim), read a one
// with probability p = clamp(0.5 + r / (2 * RampMlsb), 0, 1), r = off - s * 1000, s the signed trim
// (t5 ? -m : +m). Each word carries 8 decisions a slicer (even bits slicer_e, odd bits slicer_o,
// bit 0 earliest), one word every other clock (words at 125 MHz on the 250 MHz RX word clock); the
// trim in force is the one the module shows when the word is made (the stand-in's next word).
// Pass: within one LSB of the planted offset (|r| <= 1000 at the end) and no range error for
// |off| <= 30.6 LSB; a range error for |off| >= 33 LSB; and the calibration takes
// 6 x (PipeWords + WordsPerStep) words with busy high throughout. Prints one line a case and `offset_cal_tb failures = N`.

`timescale 1ns / 1ps

module offset_cal_tb;

  localparam int RampMlsb = 500;   // the slicer's noise ramp: p goes from 0 to 1 over +-0.5 LSB

  logic        clk;
  logic        rst_n;
  logic        start;
  logic        word_valid;
  logic [15:0] word;
  logic [5:0]  trim_e, trim_o;
  logic        busy, done, range_err;

  offset_cal #(
    .WordsPerStep (16),
    .PipeWords    (4)
  ) u_dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .start_i      (start),
    .word_valid_i (word_valid),
    .word_i       (word),
    .trim_e_o     (trim_e),
    .trim_o_o     (trim_o),
    .busy_o       (busy),
    .done_o       (done),
    .range_err_o  (range_err)
  );

  initial clk = 1'b0;
  always #2 clk = ~clk;            // 250 MHz RX word clock

  // xorshift32: the same draws in every simulator
  logic [31:0] rng = 32'h1234_5678;
  function automatic logic [31:0] xorshift(input logic [31:0] x);
    logic [31:0] y;
    y = x ^ (x << 13);
    y = y ^ (y >> 17);
    y = y ^ (y << 5);
    return y;
  endfunction

  function automatic int signed_trim(input logic [5:0] t);
    return t[5] ? -int'(t[4:0]) : int'(t[4:0]);
  endfunction

  // probability of a one, times 1000
  function automatic int p_one(input int off_mlsb, input logic [5:0] t);
    int r, p;
    r = off_mlsb - 1000 * signed_trim(t);
    p = 500 + (r * 500) / RampMlsb;
    if (p < 0) p = 0;
    if (p > 1000) p = 1000;
    return p;
  endfunction

  int failures = 0;
  int words_used;

  task automatic run_case(input int off_e, input int off_o);
    int pe, po, re, ro, guard, busy_gaps;
    logic ok;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    words_used = 0;
    guard = 0;
    busy_gaps = 0;
    while (!done && guard < 2000) begin
      // a word every other clock
      pe = p_one(off_e, trim_e);
      po = p_one(off_o, trim_o);
      for (int i = 0; i < 8; i++) begin
        rng = xorshift(rng);
        word[2*i] = (rng % 1000) < pe;
        rng = xorshift(rng);
        word[2*i+1] = (rng % 1000) < po;
      end
      word_valid = 1'b1;
      words_used++;
      if (!busy) busy_gaps++;
      @(negedge clk);
      word_valid = 1'b0;
      @(negedge clk);
      guard++;
    end
    re = off_e - 1000 * signed_trim(trim_e);
    ro = off_o - 1000 * signed_trim(trim_o);
    if (off_e >= 33000 || off_e <= -33000 || off_o >= 33000 || off_o <= -33000) begin
      ok = done && range_err;
    end else begin
      ok = done && !range_err && re <= 1000 && re >= -1000 && ro <= 1000 && ro >= -1000 &&
           words_used == 6 * (4 + 16);
    end
    ok = ok && busy_gaps == 0 && !busy;
    if (!ok) failures++;
    $display("offset_cal_tb %s: off_e %0d off_o %0d mLSB -> s_e %0d s_o %0d, range_err %0b, %0d words",
             ok ? "PASS" : "FAIL", off_e, off_o, signed_trim(trim_e), signed_trim(trim_o),
             range_err, words_used);
  endtask

  initial begin
    rst_n      = 1'b0;
    start      = 1'b0;
    word_valid = 1'b0;
    word       = '0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    run_case(0, 0);
    run_case(400, -400);
    run_case(7600, -7600);
    run_case(-20300, 15500);
    run_case(30600, -30600);
    run_case(-1200, 29900);
    run_case(45000, 0);
    run_case(0, -33000);
    $display("offset_cal_tb failures = %0d", failures);
    if (failures != 0) $fatal(1, "offset_cal_tb: %0d failures", failures);
    $finish;
  end

endmodule
