// word_delay: delays one RX bit's 16-bit words by 0 to MaxDelay whole words (word alignment).
//
// Function: the bits whose marker arrives early are held back by whole words so that all 16
//   bits put out the words of one TX word cycle together (DR-1). delay_i is set by word_align
//   (which flags a spread beyond MaxDelay as an error, so a larger delay_i is never used).
//   MaxDelay 5 covers the spread of arrival between bits with a word to spare: up to 15 UI of
//   skew and about 3 UI of deskew (18 UI of stream position), 8 UI of des2to8 word phase, 16 UI
//   of elastic-buffer latency (4 to 12 ns) and a word of strobe rounding, under 4 words in all
//   (the logic description; the bench reports the largest delay it met).
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); valid_i, word_i (from
//   des8to16); delay_i (words); valid_o, word_o (registered).
// Topology: a MaxDelay-word shift register advanced by valid_i and an output multiplexer.

`timescale 1ns / 1ps

module word_delay #(
  parameter int unsigned MaxDelay = 5   // longest delay, words (at most 7)
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        valid_i,
  input  logic [15:0] word_i,
  input  logic [2:0]  delay_i,
  output logic        valid_o,
  output logic [15:0] word_o
);

  logic [MaxDelay-1:0][15:0] dly_q;     // dly_q[i]: the word i + 1 strobes ago
  logic [15:0]               out_q, out_d;
  logic                      valid_q;

  always_comb begin
    out_d = out_q;
    if (valid_i) begin
      out_d = word_i;
      for (int i = 1; i <= int'(MaxDelay); i++) begin
        if (delay_i == 3'(i)) out_d = dly_q[i - 1];
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      dly_q   <= '0;
      out_q   <= '0;
      valid_q <= 1'b0;
    end else begin
      if (valid_i) dly_q <= {dly_q[MaxDelay-2:0], word_i};
      out_q   <= out_d;
      valid_q <= valid_i;
    end
  end

  assign valid_o = valid_q;
  assign word_o  = out_q;

endmodule
