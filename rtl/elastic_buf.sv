// elastic_buf: 4-entry elastic buffer from one bit's des2to8 word clock into the RX word clock.
//
// Function: des2to8's 8-bit words arrive on the bit's own ck250 (same frequency as the RX word
//   clock, any phase, DR-3); they are written into four entries in turn and read out in turn on
//   the RX word clock. The pointers are restarted (restart_i, after reset, at the start of
//   training and after deskew, when the bit's clock phase has moved): the read side stops the
//   write side, waits until it sees it stopped, lets it run again and starts reading when it sees
//   it running. A word is then read 4 to 12 ns after it was written (one clock to three,
//   depending on the phase and on the synchroniser) and at least 4 ns before it is overwritten,
//   so the deskew's movement of the bit's clock during a sweep (at most 1.45 ns, deskew range at
//   slow) stays inside the margins (the logic bench walks every bit's codes over the whole range
//   with its word clock moving, test eb_code_walk).
// Ports: wclk_i, wrst_ni (the bit's word clock and its synchronised reset), wdata_i (q0..q7,
//   q0 earliest); rclk_i, rrst_ni (RX word clock and its synchronised reset); restart_i (RX
//   domain pulse); rdata_o, rvalid_o (a word read this clock).
// Crossings: (1) the entries: written in wclk, read in rclk, stable for >= 4 ns around the read
//   (the elastic-buffer scheme); (2) wr_en (rclk level) into wclk through sync2; (3) wr_run (wclk
//   level) into rclk through sync2. Both levels change once per restart.
// Topology: 4 x 8 flops, a 2-bit write pointer and run flop (wclk), a 2-bit read pointer, the
//   restart state, the output register (rclk).

`timescale 1ns / 1ps

module elastic_buf (
  input  logic       wclk_i,
  input  logic       wrst_ni,
  input  logic [7:0] wdata_i,
  input  logic       rclk_i,
  input  logic       rrst_ni,
  input  logic       restart_i,
  output logic [7:0] rdata_o,
  output logic       rvalid_o
);

  // ---- write side (bit word clock) ----
  logic [7:0] mem_q [4];
  logic [1:0] wptr_q;
  logic       wr_run_q;
  logic       wr_en_s;

  logic       wr_en_q;           // rclk domain, below

  sync2 u_sync_wr_en (
    .clk_i  (wclk_i),
    .rst_ni (wrst_ni),
    .d_i    (wr_en_q),
    .q_o    (wr_en_s)
  );

  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wr_run_q <= 1'b0;
      wptr_q   <= 2'd0;
    end else begin
      wr_run_q <= wr_en_s;
      if (wr_run_q) begin
        wptr_q <= wptr_q + 2'd1;
      end else begin
        wptr_q <= 2'd0;
      end
    end
  end

  always_ff @(posedge wclk_i) begin
    if (wr_run_q) mem_q[wptr_q] <= wdata_i;
  end

  // ---- read side (RX word clock) ----
  typedef enum logic {
    RdStop = 1'b0,   // write side told to stop; waiting to see it stopped
    RdGo   = 1'b1    // write side told to run; reading once it is seen running
  } rd_state_e;

  rd_state_e  st_q, st_d;
  logic       wr_en_d;
  logic       wr_run_s;
  logic       rd_run;
  logic [1:0] rptr_q, rptr_d;
  logic [7:0] rdata_q, rdata_d;
  logic       rvalid_q;

  sync2 u_sync_wr_run (
    .clk_i  (rclk_i),
    .rst_ni (rrst_ni),
    .d_i    (wr_run_q),
    .q_o    (wr_run_s)
  );

  assign rd_run = (st_q == RdGo) && wr_run_s && !restart_i;

  always_comb begin
    st_d    = st_q;
    wr_en_d = wr_en_q;
    rptr_d  = rptr_q;
    rdata_d = rdata_q;
    if (restart_i) begin
      st_d    = RdStop;
      wr_en_d = 1'b0;
      rptr_d  = 2'd0;
    end else if (st_q == RdStop) begin
      rptr_d = 2'd0;
      if (!wr_run_s) begin
        st_d    = RdGo;
        wr_en_d = 1'b1;
      end
    end else if (rd_run) begin
      rdata_d = mem_q[rptr_q];
      rptr_d  = rptr_q + 2'd1;
    end
  end

  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      st_q     <= RdStop;
      wr_en_q  <= 1'b0;
      rptr_q   <= 2'd0;
      rdata_q  <= '0;
      rvalid_q <= 1'b0;
    end else begin
      st_q     <= st_d;
      wr_en_q  <= wr_en_d;
      rptr_q   <= rptr_d;
      rdata_q  <= rdata_d;
      rvalid_q <= rd_run;
    end
  end

  assign rdata_o  = rdata_q;
  assign rvalid_o = rvalid_q;

endmodule
