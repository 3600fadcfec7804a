// frame_check: checks one RX bit's aligned words against the training frame.
//
// Function: while en_i is high, a word in the frame's marker slot (fpos_i = 0) must be the
//   marker 16'hff00 (else mk_err_o, sticky until clear_i); the other seven words of a frame are
//   checked by a self-synchronising PRBS7 checker that skips the marker slot (the TX generator
//   pauses on the marker, so the PRBS7 words run on unbroken). clear_i restarts the checker: its
//   first seven bits are not checked. Also says whether the word is the marker or the end marker.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); valid_i, word_i (the aligned
//   word, from word_delay); clear_i; en_i; fpos_i (the word's position in the frame, common to
//   the 16 bits); mk_err_o; err_o (PRBS7 errors in this word); is_marker_o, is_end_o.
// Topology: one prbs7_check (16 bits a word), two word comparators, the sticky marker error.

`timescale 1ns / 1ps

module frame_check
  import ashwire_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        valid_i,
  input  logic [15:0] word_i,
  input  logic        clear_i,
  input  logic        en_i,
  input  logic [2:0]  fpos_i,
  output logic        mk_err_o,
  output logic [4:0]  err_o,
  output logic        is_marker_o,
  output logic        is_end_o
);

  logic mk_err_q, mk_err_d;

  prbs7_check #(
    .Width (16)
  ) u_check (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .clear_i (clear_i),
    .valid_i (valid_i && en_i && fpos_i != 3'd0),
    .data_i  (word_i),
    .err_o   (err_o)
  );

  assign is_marker_o = (word_i == MarkerWord);
  assign is_end_o    = (word_i == EndWord);

  always_comb begin
    mk_err_d = mk_err_q;
    if (clear_i) begin
      mk_err_d = 1'b0;
    end else if (valid_i && en_i && fpos_i == 3'd0 && !is_marker_o) begin
      mk_err_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mk_err_q <= 1'b0;
    end else begin
      mk_err_q <= mk_err_d;
    end
  end

  assign mk_err_o = mk_err_q;

endmodule
