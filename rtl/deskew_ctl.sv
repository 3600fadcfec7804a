// deskew_ctl: the per-bit part of the deskew training of one RX bit: error flags and targets.
//
// Function: during a sweep (sequenced by train_seq for all 16 bits at once) each slicer's
//   decisions (slicer_e's are q0, q2, q4, q6 of des2to8's word, slicer_o's q1, q3, q5, q7) are
//   checked by their own self-synchronising PRBS7 checker; a line's error flag says whether the
//   counted words of the step held an error (the code fails that line). The flags go to the
//   shared deskew_engine at each step end, which finds the windows and makes the choice.
//   Targets: the sweep's code (the span's first code lo plus the targeted step), else the
//   override when enabled, else the trained code; the codes walk there in steps of at most 8
//   codes, retimed into the bit's own clock (bit_ctl_cdc).
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); byte_valid_i, byte_i (the
//   bit's elastic-buffer output); sw_start_i, sw_active_i, sw_step_i (the step whose code is the
//   target), sw_count_i, sw_step_end_i (from train_seq); bad_e_o, bad_o_o (valid with
//   sw_step_end_i); lo_e_i, lo_o_i, trained_e_i, trained_o_i (from deskew_engine); ovr_en_i,
//   ovr_e_i, ovr_o_i (register override of the codes); tgt_e_o, tgt_o_o (target codes, to
//   bit_ctl_cdc).
// Topology: two PRBS7 checkers (4 bits a byte each), two error flags, two target adders and
//   multiplexers.

`timescale 1ns / 1ps

module deskew_ctl (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       byte_valid_i,
  input  logic [7:0] byte_i,
  input  logic       sw_start_i,
  input  logic       sw_active_i,
  input  logic [6:0] sw_step_i,
  input  logic       sw_count_i,
  input  logic       sw_step_end_i,
  output logic       bad_e_o,
  output logic       bad_o_o,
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

  logic [2:0] err_e, err_o;
  logic       bad_e_q, bad_e_d, bad_o_q, bad_o_d;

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
    bad_e_d = bad_e_q;
    bad_o_d = bad_o_q;
    if (sw_start_i || sw_step_end_i) begin
      bad_e_d = 1'b0;
      bad_o_d = 1'b0;
    end else if (sw_count_i && byte_valid_i) begin
      bad_e_d = bad_e_q || (err_e != '0);
      bad_o_d = bad_o_q || (err_o != '0);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bad_e_q <= 1'b0;
      bad_o_q <= 1'b0;
    end else begin
      bad_e_q <= bad_e_d;
      bad_o_q <= bad_o_d;
    end
  end

  assign bad_e_o = bad_e_q;
  assign bad_o_o = bad_o_q;
  assign tgt_e_o = sw_active_i ? (lo_e_i + sw_step_i) : (ovr_en_i ? ovr_e_i : trained_e_i);
  assign tgt_o_o = sw_active_i ? (lo_o_i + sw_step_i) : (ovr_en_i ? ovr_o_i : trained_o_i);

endmodule
