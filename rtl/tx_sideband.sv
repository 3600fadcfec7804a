// tx_sideband: the TX end of the training handshake (one slow wire each way).
//
// Function: decodes the RX's commands from the length of the high pulses on sb_req_i, measured
//   in TX clocks (the TX and RX word clocks have the same frequency: the RX clock is the
//   forwarded clock divided by 4), and answers each command, once it has taken effect, by
//   toggling sb_ack_o. Pulse length (code + 1) * SbUnit; decided at the middle between codes,
//   so a length off by one clock (synchroniser) still decodes; pulses shorter than SbUnit/2 are
//   ignored.
// Ports: clk_i (TX clock), rst_ni (asynchronous active-low); sb_req_i (from RX, asynchronous);
//   sb_ack_o (to RX, a registered toggle); cmd_valid_o, cmd_o (a decoded command, one pulse);
//   done_i (pulse: the command has taken effect).
// Crossing: sb_req_i (RX word clock) into the TX clock through sync2 (a two-flop synchroniser; a
//   level held for >= SbUnit clocks, so one bit changing at a time).
// Topology: synchroniser, a saturating high-time counter, the decoder, the ack toggle.

`timescale 1ns / 1ps

module tx_sideband
  import ashwire_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       sb_req_i,
  output logic       sb_ack_o,
  output logic       cmd_valid_o,
  output logic [1:0] cmd_o,
  input  logic       done_i
);

  localparam int unsigned LenW = 5;  // counts up to 31 clocks, above the longest pulse (16)

  logic            req_s;
  logic            req_prev_q;
  logic [LenW-1:0] len_q, len_d;
  logic            ack_q;
  logic            fall;

  sync2 u_sync_req (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (sb_req_i),
    .q_o    (req_s)
  );

  assign fall = req_prev_q && !req_s;

  always_comb begin
    len_d = len_q;
    if (req_s) begin
      if (len_q != '1) len_d = len_q + LenW'(1);
    end else if (fall) begin
      len_d = '0;
    end
  end

  // decode at the falling edge: thresholds halfway between the nominal lengths
  always_comb begin
    cmd_valid_o = fall && (32'(len_q) >= SbUnit / 2);
    if (32'(len_q) < (2 * SbUnit + SbUnit / 2) - SbUnit) begin
      cmd_o = CmdIdle;          // nominal 1 unit
    end else if (32'(len_q) < 2 * SbUnit + SbUnit / 2) begin
      cmd_o = CmdPrbs;          // nominal 2 units
    end else if (32'(len_q) < 3 * SbUnit + SbUnit / 2) begin
      cmd_o = CmdFrames;        // nominal 3 units
    end else begin
      cmd_o = CmdEnd;           // nominal 4 units
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      req_prev_q <= 1'b0;
      len_q      <= '0;
      ack_q      <= 1'b0;
    end else begin
      req_prev_q <= req_s;
      len_q      <= len_d;
      ack_q      <= ack_q ^ done_i;
    end
  end

  assign sb_ack_o = ack_q;

endmodule
