// des8to16: 8:16 deserialiser, bit slip and marker search of one RX bit.
//
// Function: keeps the last four 8-bit words of the bit (32 decisions, win[0] the earliest) and,
//   on each word strobe (every other RX word clock: 125 MHz words), puts out the 16 decisions
//   starting at the bit slip slip_i (0..15). With slip 0 the even bits of a word are slicer_e's
//   decisions (q0 is slicer_e's), as offset calibration needs. The same strobe looks for the
//   marker 16'hff00 at all 16 slips (16 new decisions arrive between strobes, so every stream
//   position is tried once; the marker's rotations are all distinct and PRBS7 has no run of 8
//   ones, so it is found once a frame) and reports the slip where it sits. It also reports
//   whether the word at slip_i is the marker or the end marker.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); byte_valid_i, byte_i (from the
//   elastic buffer); wstb_i (the common word strobe); slip_i; word_o, word_valid_o (the word at
//   slip_i, registered on the strobe); mk_found_o, mk_slip_o (the marker at some slip, registered
//   on the strobe, with word_valid_o).
// Topology: a 32-bit shift window, a 16-way slip multiplexer and 16 marker comparators.

`timescale 1ns / 1ps

module des8to16
  import ashwire_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        byte_valid_i,
  input  logic [7:0]  byte_i,
  input  logic        wstb_i,
  input  logic [3:0]  slip_i,
  output logic [15:0] word_o,
  output logic        word_valid_o,
  output logic        mk_found_o,
  output logic [3:0]  mk_slip_o
);

  logic [31:0] win_q, win_d;
  logic [15:0] word_q, word_d;
  logic        valid_q;
  logic        found_q, found_d;
  logic [3:0]  mslip_q, mslip_d;

  always_comb begin
    win_d = win_q;
    if (byte_valid_i) win_d = {byte_i, win_q[31:8]};
  end

  always_comb begin
    word_d  = word_q;
    found_d = found_q;
    mslip_d = mslip_q;
    if (wstb_i) begin
      word_d  = win_q[5'(slip_i) +: 16];
      found_d = 1'b0;
      mslip_d = 4'd0;
      for (int s = 15; s >= 0; s--) begin
        if (win_q[s +: 16] == MarkerWord) begin
          found_d = 1'b1;
          mslip_d = 4'(s);
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      win_q   <= '0;
      word_q  <= '0;
      valid_q <= 1'b0;
      found_q <= 1'b0;
      mslip_q <= 4'd0;
    end else begin
      win_q   <= win_d;
      word_q  <= word_d;
      valid_q <= wstb_i;
      found_q <= found_d;
      mslip_q <= mslip_d;
    end
  end

  assign word_o       = word_q;
  assign word_valid_o = valid_q;
  assign mk_found_o   = found_q;
  assign mk_slip_o    = mslip_q;

endmodule
