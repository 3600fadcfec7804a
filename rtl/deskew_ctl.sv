// deskew_ctl: the per-bit part of the deskew training of one RX bit: error counts and targets.
//
// Function: during a sweep (sequenced by train_seq for all 16 bits at once) each slicer's
//   decisions (slicer_e's are q0, q2, q4, q6 of des2to8's word, slicer_o's q1, q3, q5, q7) are
//   checked by their own self-synchronising PRBS7 checker; a line's error count sums the checker's
//   errors over the counted words of the step, saturating at SweepErrMax (a code with any error
//   fails that line). The counts go to the shared deskew_engine at each step end, which finds the
//   windows and makes the choice (the counts of a window's edge codes choose between its two
//   middle codes).
//   Targets: the sweep's code (the span's first code lo plus the targeted step), else the
//   override when enabled, else the trained code; the codes walk there in steps of at most 8
//   codes, retimed into the bit's own clock (bit_ctl_cdc).
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); byte_valid_i, byte_i (the
//   bit's elastic-buffer output); sw_start_i, sw_active_i, sw_step_i (the step whose code is the
//   target), sw_count_i, sw_step_end_i (from train_seq); err_e_o, err_o_o (valid with
//   sw_step_end_i); lo_e_i, lo_o_i, trained_e_i, trained_o_i (from deskew_engine); ovr_en_i,
//   ovr_e_i, ovr_o_i (register override of the codes); tgt_e_o, tgt_o_o (target codes, to
//   bit_ctl_cdc).
// Topology: two PRBS7 checkers (4 bits a byte each), two saturating error counters, two target
//   adders and multiplexers.

`timescale 1ns / 1ps

module deskew_ctl
  import ashwire_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       byte_valid_i,
  input  logic [7:0] byte_i,
  input  logic       sw_start_i,
  input  logic       sw_active_i,
  input  logic [6:0] sw_step_i,
  input  logic       sw_count_i,
  input  logic       sw_step_end_i,
  output logic [SweepErrW-1:0] err_e_o,
  output logic [SweepErrW-1:0] err_o_o,
  input  logic [6:0] lo_e_i,
  input  logic [6:0] lo_o_i,
  input  logic [6:0] trained_e_i,
  input  logic [6:0] trained_o_i,
  input  logic       ovr_en_i,
  input  logic [6:0] ovr_e_i,
  input  logic [6:0] ovr_o_i,
  output logic [6:0] tgt_e_o,
  output logic [6:0] tgt_o_o
);

  logic [2:0]           err_e, err_o;   // the checkers' errors in this byte (0..4)
  logic [SweepErrW-1:0] cnt_e_q, cnt_e_d, cnt_o_q, cnt_o_d;

  // a + e, saturating at SweepErrMax
  function automatic logic [SweepErrW-1:0] sat_add(input logic [SweepErrW-1:0] a,
                                                   input logic [2:0] e);
    logic [SweepErrW:0] s;
    s = {1'b0, a} + {{(SweepErrW - 2){1'b0}}, e};
    return s[SweepErrW] ? SweepErrMax : s[SweepErrW-1:0];
  endfunction

  prbs7_check #(
    .Width (4)
  ) u_check_e (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .clear_i (1'b0),
    .valid_i (byte_valid_i),
    .data_i  ({byte_i[6], byte_i[4], byte_i[2], byte_i[0]}),
    .err_o   (err_e)
  );

  prbs7_check #(
    .Width (4)
  ) u_check_o (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .clear_i (1'b0),
    .valid_i (byte_valid_i),
    .data_i  ({byte_i[7], byte_i[5], byte_i[3], byte_i[1]}),
    .err_o   (err_o)
  );

  always_comb begin
    cnt_e_d = cnt_e_q;
    cnt_o_d = cnt_o_q;
    if (sw_start_i || sw_step_end_i) begin
      cnt_e_d = '0;
      cnt_o_d = '0;
    end else if (sw_count_i && byte_valid_i) begin
      cnt_e_d = sat_add(cnt_e_q, err_e);
      cnt_o_d = sat_add(cnt_o_q, err_o);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_e_q <= '0;
      cnt_o_q <= '0;
    end else begin
      cnt_e_q <= cnt_e_d;
      cnt_o_q <= cnt_o_d;
    end
  end

  assign err_e_o = cnt_e_q;
  assign err_o_o = cnt_o_q;
  assign tgt_e_o = sw_active_i ? (lo_e_i + sw_step_i) : (ovr_en_i ? ovr_e_i : trained_e_i);
  assign tgt_o_o = sw_active_i ? (lo_o_i + sw_step_i) : (ovr_en_i ? ovr_o_i : trained_o_i);

endmodule
