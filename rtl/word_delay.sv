// word_delay: delays one RX bit's 16-bit words by 0 to 7 whole words (word alignment).
//
// Function: the bits whose marker arrives early are held back by whole words so that all 16
//   bits put out the words of one TX word cycle together (DR-1). delay_i is set by word_align.
//   Seven words cover the spread of arrival between bits: up to 15 UI of skew, about 3 UI of
//   deskew, 8 UI of des2to8 word phase, up to 16 UI of elastic-buffer latency and a word of
//   strobe rounding, about 3.7 words in all.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); valid_i, word_i (from
//   des8to16); delay_i (words); valid_o, word_o (registered).
// Topology: a 7-word shift register advanced by valid_i and an 8-way output multiplexer.

`timescale 1ns / 1ps

module word_delay (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        valid_i,
  input  logic [15:0] word_i,
  input  logic [2:0]  delay_i,
  output logic        valid_o,
  output logic [15:0] word_o
);

  logic [6:0][15:0] dly_q;     // dly_q[i]: the word i + 1 strobes ago
  logic [15:0]      out_q, out_d;
  logic             valid_q;

  always_comb begin
    out_d = out_q;
    if (valid_i) begin
      out_d = (delay_i == 3'd0) ? word_i : dly_q[delay_i - 3'd1];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      dly_q   <= '0;
      out_q   <= '0;
      valid_q <= 1'b0;
    end else begin
      if (valid_i) dly_q <= {dly_q[5:0], word_i};
      out_q   <= out_d;
      valid_q <= valid_i;
    end
  end

  assign valid_o = valid_q;
  assign word_o  = out_q;

endmodule
