// rx_sideband: the RX end of the training handshake (one slow wire each way).
//
// Function: sends a command to TX as one high pulse on sb_req_o of (code + 1) * SbUnit RX word
//   clocks followed by at least SbUnit low clocks, and reports each toggle of TX's answer wire
//   sb_ack_i (the command has taken effect at TX) as one ack_o pulse.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); send_i, cmd_i (start a command;
//   ignored while busy_o); busy_o; sb_req_o (to TX, registered); sb_ack_i (from TX, asynchronous);
//   ack_o.
// Crossing: sb_ack_i (TX clock) into the RX word clock through sync2 (a toggle: one bit changes).
// Topology: a pulse counter, the request flop, the answer synchroniser and its edge detector.

`timescale 1ns / 1ps

module rx_sideband
  import ashwire_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       send_i,
  input  logic [1:0] cmd_i,
  output logic       busy_o,
  output logic       sb_req_o,
  input  logic       sb_ack_i,
  output logic       ack_o
);

  localparam int unsigned CntW = 5;  // up to 4 units high plus 1 unit low = 20 clocks

  logic            req_q, req_d;
  logic [CntW-1:0] hi_q, hi_d;     // high clocks left
  logic [CntW-1:0] lo_q, lo_d;     // low clocks left after the pulse
  logic            ack_s, ack_prev_q;

  sync2 u_sync_ack (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (sb_ack_i),
    .q_o    (ack_s)
  );

  always_comb begin
    req_d = req_q;
    hi_d  = hi_q;
    lo_d  = lo_q;
    if (hi_q != '0) begin
      hi_d = hi_q - CntW'(1);
      if (hi_q == CntW'(1)) begin
        req_d = 1'b0;
        lo_d  = CntW'(SbUnit);
      end
    end else if (lo_q != '0) begin
      lo_d = lo_q - CntW'(1);
    end else if (send_i) begin
      req_d = 1'b1;
      hi_d  = CntW'((32'(cmd_i) + 1) * SbUnit);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      req_q      <= 1'b0;
      hi_q       <= '0;
      lo_q       <= '0;
      ack_prev_q <= 1'b0;
    end else begin
      req_q      <= req_d;
      hi_q       <= hi_d;
      lo_q       <= lo_d;
      ack_prev_q <= ack_s;
    end
  end

  assign busy_o   = (hi_q != '0) || (lo_q != '0);
  assign sb_req_o = req_q;
  assign ack_o    = ack_s ^ ack_prev_q;

endmodule
