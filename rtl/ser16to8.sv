// ser16to8: 16:8 serialiser of one TX lane, in front of the lane's ser8.
//
// Function: takes a 16-bit word every other TX clock (half_i low) and hands ser8 its low byte on
//   the next clock and its high byte on the one after: bit 0 of the word is d0 of the first
//   byte, so it leaves first. 125 MHz words in, 250 MHz bytes out.
// Ports: clk_i (TX clock, 250 MHz, ser8's ck250), rst_ni (asynchronous active-low); half_i (word
//   phase: low on the clock that loads word_i); word_i (the lane's word); d_o (ser8's d0..d7, d_o[0]
//   = d0, registered).
// Topology: an output byte register and a holding register for the high byte.

`timescale 1ns / 1ps

module ser16to8 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        half_i,
  input  logic [15:0] word_i,
  output logic [7:0]  d_o
);

  logic [7:0] d_q, d_d;
  logic [7:0] hi_q, hi_d;

  always_comb begin
    if (!half_i) begin
      d_d  = word_i[7:0];
      hi_d = word_i[15:8];
    end else begin
      d_d  = hi_q;
      hi_d = hi_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_q  <= '0;
      hi_q <= '0;
    end else begin
      d_q  <= d_d;
      hi_q <= hi_d;
    end
  end

  assign d_o = d_q;

endmodule
