// Codes and trims into a bit's word clock

`timescale 1ns / 1ps

module bit_ctl_cdc #(
  parameter int unsigned MaxCodeStep = 8,   // largest code change a transfer (deskew cell: small steps)
  parameter int unsigned QuietClocks = 8    // RX word clocks without a beat: the bit's word clock is missing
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
  output logic       missing_o,
  input  logic       bclk_i,
  input  logic       brst_ni,
  output logic [6:0] bcode_e_o,
  output logic [6:0] bcode_o_o,
  output logic [5:0] btrim_e_o,
  output logic [5:0] btrim_o_o
);

  localparam int unsigned QuietW = $clog2(QuietClocks + 1);

  logic [25:0]       hold_q, hold_d, next;
  logic              req_q, req_d;
  logic              ack_s;
  logic              ready;
  logic              differ;
  logic [2:0]        beat_q;
  logic              beat_s, beat_prev_q;
  logic [QuietW-1:0] quiet_q, quiet_d;
  logic              missing_q;
  logic              bside_rst_n;
  logic [25:0]       copy_q;
  logic              ack_q;
  logic              req_s;

  // count the bit's clock
  // The beat (bit 2, a change every 4 clocks) keeps the chip's reset only, so that it runs
  // again as soon as the safe code has brought the word clock back.
  always_ff @(posedge bclk_i or negedge brst_ni) begin
    if (!brst_ni) begin
      beat_q <= '0;
    end else begin
      beat_q <= beat_q + 3'd1;
    end
  end

  // watch the beat
  sync2 u_sync_beat (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (beat_q[2]),
    .q_o    (beat_s)
  );

  always_comb begin
    quiet_d = quiet_q;
    if (beat_s != beat_prev_q) begin
      quiet_d = '0;
    end else if (quiet_q != QuietW'(QuietClocks)) begin
      quiet_d = quiet_q + 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      beat_prev_q <= 1'b0;
      quiet_q     <= '0;
      missing_q   <= 1'b0;
    end else begin
      beat_prev_q <= beat_s;
      quiet_q     <= quiet_d;
      missing_q   <= (quiet_d == QuietW'(QuietClocks));
    end
  end

  // walk the codes, one transfer at a time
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

  assign ready  = (ack_s == req_q) && !missing_q;
  assign differ = (hold_q != {tgt_e_i, tgt_o_i, trim_e_i, trim_o_i});
  assign next   = {ramp(hold_q[25:19], tgt_e_i), ramp(hold_q[18:12], tgt_o_i), trim_e_i, trim_o_i};

  // While the word clock is missing the bit side sits in reset (codes and trims 0, no
  // acknowledge), and the RX side keeps the same values, so both agree when the clock returns.
  always_comb begin
    hold_d = hold_q;
    req_d  = req_q;
    if (missing_q) begin
      hold_d = '0;
      req_d  = 1'b0;
    end else if (ready && differ) begin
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
  assign missing_o = missing_q;

  // force the safe code while the clock is missing
  // The AND feeds an asynchronous reset: both inputs come straight from flops, and the release
  // is retimed to the bit's clock once it runs again.
  rst_sync u_bside_rst (
    .clk_i  (bclk_i),
    .rst_ni (brst_ni & ~missing_q),
    .rst_no (bside_rst_n)
  );

  sync2 u_sync_req (
    .clk_i  (bclk_i),
    .rst_ni (bside_rst_n),
    .d_i    (req_q),
    .q_o    (req_s)
  );

  // copy the held value
  always_ff @(posedge bclk_i or negedge bside_rst_n) begin
    if (!bside_rst_n) begin
      copy_q <= '0;
      ack_q  <= 1'b0;
    end else if (req_s != ack_q) begin
      copy_q <= hold_q;
      ack_q  <= req_s;
    end
  end

  assign {bcode_e_o, bcode_o_o, btrim_e_o, btrim_o_o} = copy_q;

endmodule
