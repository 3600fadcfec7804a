// prbs7_gen: PRBS7 generator, Width bits a step.
//
// Function: the sequence x[n] = x[n-6] xor x[n-7] (polynomial x^7 + x^6 + 1, period 127),
//   Width bits at a time, data_o[0] the earliest. data_o shows the next Width bits; adv_i
//   consumes them. The state starts from all ones (never all zeros).
// Ports: clk_i, rst_ni (asynchronous active-low), adv_i (step the sequence by Width bits),
//   data_o (the next Width bits).
// Topology: a 7-bit history register (hist[0] the newest bit) and Width unrolled recurrence steps.

`timescale 1ns / 1ps

module prbs7_gen #(
  parameter int unsigned Width = 16  // bits a step
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             adv_i,
  output logic [Width-1:0] data_o
);

  logic [6:0] hist_q, hist_d;

  always_comb begin
    hist_d = hist_q;
    for (int i = 0; i < int'(Width); i++) begin
      data_o[i] = hist_d[5] ^ hist_d[6];  // x[n-6] ^ x[n-7]
      hist_d    = {hist_d[5:0], data_o[i]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q <= 7'h7f;
    end else if (adv_i) begin
      hist_q <= hist_d;
    end
  end

endmodule
