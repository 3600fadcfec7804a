// rx_sideband: the RX end of the training handshake (one slow wire each way).
//
// Function: sends a command to TX as one high pulse on sb_req_o of (code + 1) * SbUnit RX word
//   clocks followed by at least SbUnit low clocks, and decodes TX's answers on sb_ack_i, pulses
//   of the same form that name the command they answer: each answer gives one ack_o pulse with
//   its command in ack_cmd_o (train_seq takes only the answer to the command it waits for).
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); send_i, cmd_i (start a command;
//   ignored while busy_o); busy_o; sb_req_o (to TX, registered); sb_ack_i (from TX,
//   asynchronous); ack_o, ack_cmd_o.
// Crossing: sb_ack_i (TX clock) into the RX word clock through sync2 (a level held for >= SbUnit
//   clocks, so one bit changing at a time).
// Topology: the command's pulse counter and request flop; the answer's synchroniser, high-time
//   counter and decoder.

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
  output logic       ack_o,
  output logic [1:0] ack_cmd_o
);

  localparam int unsigned CntW = 5;  // up to 4 units high plus 1 unit low = 20 clocks

  logic            req_q, req_d;
  logic [CntW-1:0] hi_q, hi_d;     // high clocks left
  logic [CntW-1:0] lo_q, lo_d;     // low clocks left after the pulse
  logic            ack_s, ack_prev_q;
  logic [CntW-1:0] alen_q, alen_d; // high time of the answer so far
  logic            afall;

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

  assign afall = ack_prev_q && !ack_s;

  always_comb begin
    alen_d = alen_q;
    if (ack_s) begin
      if (alen_q != '1) alen_d = alen_q + CntW'(1);
    end else if (afall) begin
      alen_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      req_q      <= 1'b0;
      hi_q       <= '0;
      lo_q       <= '0;
      ack_prev_q <= 1'b0;
      alen_q     <= '0;
    end else begin
      req_q      <= req_d;
      hi_q       <= hi_d;
      lo_q       <= lo_d;
      ack_prev_q <= ack_s;
      alen_q     <= alen_d;
    end
  end

  assign busy_o    = (hi_q != '0) || (lo_q != '0);
  assign sb_req_o  = req_q;
  assign ack_o     = afall && (32'(alen_q) >= SbUnit / 2);
  assign ack_cmd_o = sb_decode(alen_q);

endmodule
