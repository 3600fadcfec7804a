// reqack_cdc: one request with its answer between two asynchronous clock domains.
//
// Function: the source launches a request (launch_i, only while busy_o is low) with req_i; the
//   request is held and its toggle crosses to the destination, which raises dst_valid_o for one
//   clock with dst_req_o (the held request), takes dst_ans_i on that clock into its answer
//   register and toggles the acknowledge back; the source sees it and drops busy_o, and ans_o
//   holds the answer until the next launch. Used by the APB registers for the per-bit registers,
//   which live in the RX word clock (a round trip of 2 to 3 clocks of each domain each way).
// Scheme: two-phase request/acknowledge handshake with held buses: the request register does
//   not change while busy_o (the destination reads it only then), the answer register does not
//   change between the acknowledge and the next request (the source reads it only then).
// Ports: src_clk_i, src_rst_ni, launch_i, req_i, busy_o, ans_o; dst_clk_i, dst_rst_ni,
//   dst_valid_o, dst_req_o, dst_ans_i.
// Crossings: the request toggle and the acknowledge toggle, each through sync2; the two held
//   registers.
// Topology: request register and request toggle (source); answer register and acknowledge
//   toggle (destination).

`timescale 1ns / 1ps

module reqack_cdc #(
  parameter int unsigned ReqW = 8,   // request bits
  parameter int unsigned AnsW = 8    // answer bits
) (
  input  logic            src_clk_i,
  input  logic            src_rst_ni,
  input  logic            launch_i,
  input  logic [ReqW-1:0] req_i,
  output logic            busy_o,
  output logic [AnsW-1:0] ans_o,
  input  logic            dst_clk_i,
  input  logic            dst_rst_ni,
  output logic            dst_valid_o,
  output logic [ReqW-1:0] dst_req_o,
  input  logic [AnsW-1:0] dst_ans_i
);

  logic [ReqW-1:0] req_q;
  logic            rtog_q, atog_s;      // source: request toggle, acknowledge synchronised
  logic [AnsW-1:0] ans_q;
  logic            atog_q, rtog_s;      // destination: acknowledge toggle, request synchronised

  sync2 u_sync_req (
    .clk_i  (dst_clk_i),
    .rst_ni (dst_rst_ni),
    .d_i    (rtog_q),
    .q_o    (rtog_s)
  );

  sync2 u_sync_ack (
    .clk_i  (src_clk_i),
    .rst_ni (src_rst_ni),
    .d_i    (atog_q),
    .q_o    (atog_s)
  );

  assign busy_o = (rtog_q != atog_s);

  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      req_q  <= '0;
      rtog_q <= 1'b0;
    end else if (launch_i && !busy_o) begin
      req_q  <= req_i;
      rtog_q <= ~rtog_q;
    end
  end

  assign dst_valid_o = (rtog_s != atog_q);

  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      ans_q  <= '0;
      atog_q <= 1'b0;
    end else if (dst_valid_o) begin
      ans_q  <= dst_ans_i;
      atog_q <= rtog_s;
    end
  end

  assign dst_req_o = req_q;
  assign ans_o     = ans_q;

endmodule
