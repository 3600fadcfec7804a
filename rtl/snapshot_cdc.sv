// snapshot_cdc: carries a bus between two asynchronous clock domains as repeated snapshots.
//
// Function: the source captures src_data_i into a holding register and toggles a request; the
//   destination sees the toggle through sync2, copies the holding register (stable since the
//   capture, two to three destination clocks earlier) and toggles an acknowledge; the source
//   sees it through sync2 and captures again. The destination copy is thus at most one round
//   trip old (about 3 source plus 3 destination clocks). dst_update_o pulses on each copy: a
//   round trip that completes proves that both clocks run (the APB watchdog uses it).
// Ports: src_clk_i, src_rst_ni, src_data_i; dst_clk_i, dst_rst_ni, dst_data_o, dst_update_o.
// Crossings: the request toggle (source to destination) and the acknowledge toggle (back),
//   each through sync2; the bus itself through the holding register, which does not change
//   while the destination may sample it (the mux-recirculation scheme: data held, control
//   synchronised).
// Topology: holding register and request toggle (source), copy register and acknowledge toggle
//   (destination).

`timescale 1ns / 1ps

module snapshot_cdc #(
  parameter int unsigned Width = 32  // bits carried
) (
  input  logic             src_clk_i,
  input  logic             src_rst_ni,
  input  logic [Width-1:0] src_data_i,
  input  logic             dst_clk_i,
  input  logic             dst_rst_ni,
  output logic [Width-1:0] dst_data_o,
  output logic             dst_update_o
);

  // ---- source ----
  logic [Width-1:0] hold_q;
  logic             req_q;
  logic             ack_s;     // acknowledge, synchronised into the source

  // ---- destination ----
  logic [Width-1:0] copy_q;
  logic             req_s;     // request, synchronised into the destination
  logic             ack_q;

  sync2 u_sync_req (
    .clk_i  (dst_clk_i),
    .rst_ni (dst_rst_ni),
    .d_i    (req_q),
    .q_o    (req_s)
  );

  sync2 u_sync_ack (
    .clk_i  (src_clk_i),
    .rst_ni (src_rst_ni),
    .d_i    (ack_q),
    .q_o    (ack_s)
  );

  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      hold_q <= '0;
      req_q  <= 1'b0;
    end else if (ack_s == req_q) begin
      // the last snapshot has been taken: capture the next one
      hold_q <= src_data_i;
      req_q  <= ~req_q;
    end
  end

  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      copy_q <= '0;
      ack_q  <= 1'b0;
    end else if (req_s != ack_q) begin
      copy_q <= hold_q;
      ack_q  <= req_s;
    end
  end

  assign dst_data_o   = copy_q;
  assign dst_update_o = (req_s != ack_q);

endmodule
