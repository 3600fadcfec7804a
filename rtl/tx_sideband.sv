// tx_sideband: the TX end of the training handshake (one slow wire each way).
//
// Function: decodes the RX's commands from the length of the high pulses on sb_req_i, measured
//   in TX clocks (the TX and RX word clocks have the same frequency: the RX clock is the
//   forwarded clock divided by 4), and answers each command, once it has taken effect (done_i
//   with its code), by a pulse of the same form on sb_ack_o: (code + 1) * SbUnit clocks high,
//   then at least SbUnit low. The answer names its command, so an answer that arrives after the
//   RX has given up waiting for it (a time-out, a retry) is never taken for the answer to a later,
//   different command. Lengths are decided halfway between the nominal ones (sb_decode), so a
//   length off by one clock (synchroniser) still decodes; pulses shorter than SbUnit/2 are
//   ignored. An answer that falls due while the previous one is still going out waits (one
//   held).
// Ports: clk_i (TX clock), rst_ni (asynchronous active-low); sb_req_i (from RX, asynchronous);
//   sb_ack_o (to RX, registered); cmd_valid_o, cmd_o (a decoded command, one pulse); done_i,
//   done_cmd_i (pulse: that command has taken effect).
// Crossing: sb_req_i (RX word clock) into the TX clock through sync2 (a two-flop synchroniser; a
//   level held for >= SbUnit clocks, so one bit changing at a time).
// Topology: synchroniser, a saturating high-time counter and the decoder; the answer's pulse
//   counter, its output flop and one held answer.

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
  input  logic       done_i,
  input  logic [1:0] done_cmd_i
);

  localparam int unsigned LenW = 5;  // counts up to 31 clocks, above the longest pulse (16)

  logic            req_s;
  logic            req_prev_q;
  logic [LenW-1:0] len_q, len_d;
  logic            fall;
  logic            ack_q, ack_d;     // the answer wire
  logic [LenW-1:0] hi_q, hi_d;       // answer: high clocks left
  logic [LenW-1:0] lo_q, lo_d;       // answer: low clocks left after the pulse
  logic            held_q, held_d;   // an answer waiting for the wire
  logic [1:0]      hcmd_q, hcmd_d;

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

  // decode at the falling edge
  assign cmd_valid_o = fall && (32'(len_q) >= SbUnit / 2);
  assign cmd_o       = sb_decode(len_q);

  // the answer: a pulse that names the command
  always_comb begin
    ack_d  = ack_q;
    hi_d   = hi_q;
    lo_d   = lo_q;
    held_d = held_q;
    hcmd_d = hcmd_q;
    if (done_i) begin
      held_d = 1'b1;
      hcmd_d = done_cmd_i;
    end
    if (hi_q != '0) begin
      hi_d = hi_q - LenW'(1);
      if (hi_q == LenW'(1)) begin
        ack_d = 1'b0;
        lo_d  = LenW'(SbUnit);
      end
    end else if (lo_q != '0) begin
      lo_d = lo_q - LenW'(1);
    end else if (held_q) begin
      ack_d  = 1'b1;
      hi_d   = LenW'((32'(hcmd_q) + 1) * SbUnit);
      held_d = done_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      req_prev_q <= 1'b0;
      len_q      <= '0;
      ack_q      <= 1'b0;
      hi_q       <= '0;
      lo_q       <= '0;
      held_q     <= 1'b0;
      hcmd_q     <= CmdIdle;
    end else begin
      req_prev_q <= req_s;
      len_q      <= len_d;
      ack_q      <= ack_d;
      hi_q       <= hi_d;
      lo_q       <= lo_d;
      held_q     <= held_d;
      hcmd_q     <= hcmd_d;
    end
  end

  assign sb_ack_o = ack_q;

endmodule
