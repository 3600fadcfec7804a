// bit_ctl_cdc: one RX bit's deskew codes and slicer trims, retimed into the bit's own word clock.
//
// Function: the codes and trims change only on an edge of the bit's des2to8 word clock (ck250 of
//   the bit, cke / 4: a fixed phase against the bit's sampling clocks sck_e and sck_o), never on
//   the RX word clock (DR-10; the deskew and slicer cells' headers: change codes while the bit's
//   clocks are low; the flow places the change inside that phase, see the logic description,
//   "Constraints for the flow"). The RX side walks each code towards its target by at most
//   MaxCodeStep codes a transfer (the deskew cell's header: small steps) and takes the trims as
//   they are; a transfer starts only when the last one has been acknowledged, so the bit side
//   sees every step, in order, and no step larger than MaxCodeStep.
// Scheme: two-phase request/acknowledge handshake with a held bus. The RX side loads the held
//   register and toggles req; the bit side sees the toggle through sync2, copies the held register
//   (stable since the toggle, at least two bit clocks earlier) on its own clock edge and toggles
//   ack; the RX side sees ack through sync2 and may load the next value. The bit side copies 2
//   to 4 of its clocks after the toggle (at most 16 ns), the RX side sees the acknowledge 2 to 3
//   of its clocks later: 16 to 28 ns a transfer.
// Ports: clk_i, rst_ni (RX word clock, its synchronised reset); tgt_e_i, tgt_o_i (target codes),
//   trim_e_i, trim_o_i (trims); code_e_o, code_o_o, trim_e_o, trim_o_o (the values sent last,
//   RX side: the codes and trims in use once arrived_o); arrived_o (the last value is delivered
//   and equals the targets and trims); bclk_i, brst_ni (the bit's word clock and its synchronised
//   reset); bcode_e_o, bcode_o_o, btrim_e_o, btrim_o_o (to the analog bit, on bclk_i).
// Crossings: req (RX to bit) and ack (bit to RX) through sync2, one bit changing at a time; the
//   held bus (26 bits) is read by the bit side only while it is held.
// Topology: held register, req flop and the ramp (RX side); copy register and ack flop (bit
//   side); two sync2.

`timescale 1ns / 1ps

module bit_ctl_cdc #(
  parameter int unsigned MaxCodeStep = 8   // largest code change a transfer (deskew cell: small steps)
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [6:0] tgt_e_i,
  input  logic [6:0] tgt_o_i,
  input  logic [5:0] trim_e_i,
  input  logic [5:0] trim_o_i,
  output logic [6:0] code_e_o,
  output logic [6:0] code_o_o,
  output logic [5:0] trim_e_o,
  output logic [5:0] trim_o_o,
  output logic       arrived_o,
  input  logic       bclk_i,
  input  logic       brst_ni,
  output logic [6:0] bcode_e_o,
  output logic [6:0] bcode_o_o,
  output logic [5:0] btrim_e_o,
  output logic [5:0] btrim_o_o
);

  logic [25:0] hold_q, hold_d, next;   // RX side
  logic        req_q, req_d;
  logic        ack_s;
  logic        ready;
  logic        differ;                 // the held value is not the target
  logic [25:0] copy_q;                 // bit side
  logic        ack_q;
  logic        req_s;

  // ---- RX side ----

  // one step from cur towards tgt: at most MaxCodeStep codes
  function automatic logic [6:0] ramp(input logic [6:0] cur, input logic [6:0] tgt);
    logic [7:0] diff;
    diff = {1'b0, tgt} - {1'b0, cur};
    if (!diff[7] && diff > 8'(MaxCodeStep)) return cur + 7'(MaxCodeStep);
    if (diff[7] && diff < 8'(256 - MaxCodeStep)) return cur - 7'(MaxCodeStep);
    return tgt;
  endfunction

  sync2 u_sync_ack (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ack_q),
    .q_o    (ack_s)
  );

  assign ready  = (ack_s == req_q);
  assign differ = (hold_q != {tgt_e_i, tgt_o_i, trim_e_i, trim_o_i});
  assign next   = {ramp(hold_q[25:19], tgt_e_i), ramp(hold_q[18:12], tgt_o_i), trim_e_i, trim_o_i};

  always_comb begin
    hold_d = hold_q;
    req_d  = req_q;
    if (ready && differ) begin
      hold_d = next;
      req_d  = ~req_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hold_q <= '0;
      req_q  <= 1'b0;
    end else begin
      hold_q <= hold_d;
      req_q  <= req_d;
    end
  end

  assign {code_e_o, code_o_o, trim_e_o, trim_o_o} = hold_q;
  assign arrived_o = ready && !differ;

  // ---- bit side ----
  sync2 u_sync_req (
    .clk_i  (bclk_i),
    .rst_ni (brst_ni),
    .d_i    (req_q),
    .q_o    (req_s)
  );

  always_ff @(posedge bclk_i or negedge brst_ni) begin
    if (!brst_ni) begin
      copy_q <= '0;
      ack_q  <= 1'b0;
    end else if (req_s != ack_q) begin
      copy_q <= hold_q;
      ack_q  <= req_s;
    end
  end

  assign {bcode_e_o, bcode_o_o, btrim_e_o, btrim_o_o} = copy_q;

endmodule
