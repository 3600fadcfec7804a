// prbs7_check: self-synchronising PRBS7 checker, Width bits a step.
//
// Function: each received bit d[n] is compared with the prediction d[n-6] xor d[n-7] made from
//   the received bits themselves (polynomial x^7 + x^6 + 1), so the checker needs no lock and
//   re-synchronises seven bits after any slip. One wrong bit gives up to three errors (itself, and
//   the two later bits whose predictions use it). The same recurrence holds for every second bit
//   of a PRBS7 stream (x^2 is a root of the same polynomial), so one instance checks one slicer's
//   decisions alone. Errors are counted only once seven bits have been received since clear_i.
// Ports: clk_i, rst_ni (asynchronous active-low); clear_i (forget the history: the next seven bits
//   are not checked); valid_i, data_i (a step of Width bits, data_i[0] the earliest); err_o (the
//   number of errors in this step, combinational, 0 when valid_i is low).
// Topology: a 7-bit history register, a priming counter and Width unrolled comparisons.

`timescale 1ns / 1ps

module prbs7_check #(
  parameter int unsigned Width = 16,                 // bits a step
  localparam int unsigned ErrW = $clog2(Width + 1)   // width of the error count
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,
  input  logic             valid_i,
  input  logic [Width-1:0] data_i,
  output logic [ErrW-1:0]  err_o
);

  logic [6:0] hist_q, hist_d;     // hist[0] the newest received bit
  logic [2:0] primed_q, primed_d; // bits received since clear, saturating at 7
  logic [Width-1:0] err_bits;

  always_comb begin
    hist_d   = hist_q;
    primed_d = primed_q;
    for (int i = 0; i < int'(Width); i++) begin
      err_bits[i] = (hist_d[5] ^ hist_d[6] ^ data_i[i]) && (primed_d == 3'd7);
      hist_d      = {hist_d[5:0], data_i[i]};
      if (primed_d != 3'd7) primed_d = primed_d + 3'd1;
    end
  end

  always_comb begin
    err_o = '0;
    if (valid_i) begin
      for (int i = 0; i < int'(Width); i++) err_o = err_o + ErrW'(err_bits[i]);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q   <= '0;
      primed_q <= '0;
    end else if (clear_i) begin
      primed_q <= '0;
    end else if (valid_i) begin
      hist_q   <= hist_d;
      primed_q <= primed_d;
    end
  end

endmodule
