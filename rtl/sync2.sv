// sync2: two-flop synchroniser for one level signal into clk_i's domain.
//
// Function: q_o follows d_i two to three clk_i edges later; the first flop may go metastable and
//   has one clock period to settle. Use it only for a single bit, or for bits that change one at a
//   time (a toggle, a level held for many cycles): never for a bus.
// Ports: clk_i, rst_ni (asynchronous active-low reset of the receiving domain), d_i (from any
//   domain), q_o.
// Topology: two flops in series, both reset to ResetValue.

`timescale 1ns / 1ps

module sync2 #(
  parameter logic ResetValue = 1'b0  // value of q_o in reset
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  logic meta_q, sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= ResetValue;
      sync_q <= ResetValue;
    end else begin
      meta_q <= d_i;
      sync_q <= meta_q;
    end
  end

  assign q_o = sync_q;

endmodule
