// tx_top: the TX logic of the ashwire data slice (16 data bits and the clock lane).
//
// Function: the training patterns and mission words of the 16 data bits, serialised 16:8 for the
//   17 ser8 cells (lane 16 is the clock lane, constant 10101010 with d0 = 1 first), the drivers'
//   idle controls, and the TX end of the sideband handshake.
// Ports: clk_i (TX clock, 250 MHz: ck250 of one ser8, DR-3), rst_ni (asynchronous active-low; the
//   same reset as the 17 ser8 dividers, before its retiming to ck1g); tx_word_i (mission words,
//   one a data bit, taken when tx_take_o is high), tx_take_o, tx_mission_o; sb_req_i (from RX,
//   asynchronous), sb_ack_o (to RX); ser_d_o (d0..d7 of the 17 ser8s, lane 16 the clock);
//   idle_o (txdrv's idle of the 16 data bits).
// Clock domains: clk_i only; sb_req_i is synchronised inside tx_sideband.
// Topology: reset synchroniser, tx_sideband, tx_framer (with the PRBS7 generator), 17 ser16to8.

`timescale 1ns / 1ps

module tx_top
  import ashwire_pkg::*;
(
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [15:0][15:0] tx_word_i,
  output logic              tx_take_o,
  output logic              tx_mission_o,
  input  logic              sb_req_i,
  output logic              sb_ack_o,
  output logic [16:0][7:0]  ser_d_o,
  output logic [15:0]       idle_o
);

  logic              rst_n;
  logic              cmd_valid;
  logic [1:0]        cmd;
  logic              done;
  logic [1:0]        done_cmd;
  logic              half;
  logic [15:0][15:0] word;

  rst_sync u_rst_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_n)
  );

  tx_sideband u_sideband (
    .clk_i       (clk_i),
    .rst_ni      (rst_n),
    .sb_req_i    (sb_req_i),
    .sb_ack_o    (sb_ack_o),
    .cmd_valid_o (cmd_valid),
    .cmd_o       (cmd),
    .done_i      (done),
    .done_cmd_i  (done_cmd)
  );

  tx_framer u_framer (
    .clk_i       (clk_i),
    .rst_ni      (rst_n),
    .cmd_valid_i (cmd_valid),
    .cmd_i       (cmd),
    .done_o      (done),
    .done_cmd_o  (done_cmd),
    .half_o      (half),
    .word_o      (word),
    .idle_o      (idle_o),
    .tx_word_i   (tx_word_i),
    .tx_take_o   (tx_take_o),
    .mission_o   (tx_mission_o)
  );

  for (genvar b = 0; b < 17; b++) begin : g_lane
    ser16to8 u_ser (
      .clk_i  (clk_i),
      .rst_ni (rst_n),
      .half_i (half),
      .word_i ((b == 16) ? ClockWord : word[b]),
      .d_o    (ser_d_o[b])
    );
  end

endmodule
