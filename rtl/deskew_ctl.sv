// Per-bit deskew counts and code targets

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
  input  logic       ovr_wr_i,
  input  logic       missing_i,
  output logic       lost_o,
  output logic [6:0] tgt_e_o,
  output logic [6:0] tgt_o_o
);

  logic [2:0]           err_e, err_o;   // the checkers' errors in this byte (0..4)
  logic [SweepErrW-1:0] cnt_e_q, cnt_e_d, cnt_o_q, cnt_o_d;
  logic                 lost_q, lost_d;   // the word clock went missing since the sweep started
  logic                 park_q, park_d;   // it went missing outside a sweep: hold the safe code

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

  // count the step's errors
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

  // remember a missing word clock
  // A bit whose clock went missing in a sweep stays at the safe code 0 for the rest of the sweep
  // (deskew_engine ends its search there); outside a sweep it stays there until the next sweep or
  // an override write, so that the code that stopped the clock is not sent again.
  always_comb begin
    lost_d = lost_q;
    park_d = park_q;
    if (sw_start_i) begin
      lost_d = 1'b0;
      park_d = 1'b0;
    end else if (ovr_wr_i) begin
      park_d = 1'b0;
    end
    if (missing_i) begin
      lost_d = 1'b1;
      if (!sw_active_i) park_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_e_q <= '0;
      cnt_o_q <= '0;
      lost_q  <= 1'b0;
      park_q  <= 1'b0;
    end else begin
      cnt_e_q <= cnt_e_d;
      cnt_o_q <= cnt_o_d;
      lost_q  <= lost_d;
      park_q  <= park_d;
    end
  end

  // choose the targets
  always_comb begin
    if (sw_active_i) begin
      tgt_e_o = lost_q ? 7'd0 : lo_e_i + sw_step_i;
      tgt_o_o = lost_q ? 7'd0 : lo_o_i + sw_step_i;
    end else if (park_q) begin
      tgt_e_o = 7'd0;
      tgt_o_o = 7'd0;
    end else begin
      tgt_e_o = ovr_en_i ? ovr_e_i : trained_e_i;
      tgt_o_o = ovr_en_i ? ovr_o_i : trained_o_i;
    end
  end

  assign err_e_o = cnt_e_q;
  assign err_o_o = cnt_o_q;
  assign lost_o  = lost_q;

endmodule
