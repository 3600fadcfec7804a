// rst_sync: reset synchroniser (asynchronous assertion, synchronous release).
//
// Function: rst_no goes low at once with rst_ni and goes high on the second clk_i edge after
//   rst_ni rises, so that every flop of the domain leaves reset on the same edge.
// Ports: clk_i (the domain's clock), rst_ni (the chip's asynchronous active-low reset), rst_no
//   (the domain's reset, asynchronous active-low).
// Topology: two flops in series, reset asynchronously, the first fed with 1.

`timescale 1ns / 1ps

module rst_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
);

  logic meta_q, sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= 1'b0;
      sync_q <= 1'b0;
    end else begin
      meta_q <= 1'b1;
      sync_q <= meta_q;
    end
  end

  assign rst_no = sync_q;

endmodule
