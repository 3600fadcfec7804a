// apb_regs: the RX's APB register block and the watchdog on the APB clock.
//
// Function: APB (AMBA 3) access to the settings and status of the RX logic. The per-bit
//   registers live in the RX word clock: an access to one of them is carried there and back as one
//   request with its answer (reqack_cdc) and holds PREADY low meanwhile (a round trip, about 3
//   APB and 3 RX word clocks); every other access takes no wait state.
//   Map (byte addresses, 32-bit registers; the logic description, "Registers", has the fields):
//     0x000 CTRL     rw  [0] start (write 1), [1] re-centre (write 1), [2] code override,
//                        [3] trim override, [8] watchdog flag clear (write 1)
//     0x004 STATUS   ro  [0] busy [1] rx_ready [2] data_valid [3] train_error [4] watchdog flag
//                        [5] RX word clock seen [10:8] phase [14:12] failed phase [18:16] reason
//                        [21:20] retries
//     0x008 TRAIN_WORDS ro [15:0]   0x00C FAIL_BITS ro [15:0]
//     0x010 SWEEP    rw  [6:0] narrowest window, codes; [13:8] re-centre span, codes
//     0x020..0x034 TIMEOUT of CAL, PATTERN, DESKEW, ALIGN, CHECK, END  rw [11:0] words
//     0x100 + 16 b   CODES of bit b  rw  read: codes in use [6:0] e, [14:8] o; write: override
//     0x104 + 16 b   TRIMS of bit b  rw  read: trims in use [5:0] e, [13:8] o; write: override
//     0x108 + 16 b   ERRCNT of bit b ro  [15:0] frame-check errors since the last start
//   Any other address, a misaligned one or a write to a read-only register answers PSLVERR and
//   changes nothing. While the RX word clock is missing (the watchdog below) a per-bit access
//   ends at once (or, in flight, when the watchdog fires) with PSLVERR and data 0; a request left
//   in flight then is finished before the next one starts. Start and re-centre travel to the RX as counts in cfg_o (two requests
//   within one snapshot round trip count as one).
//   Watchdog (the training rules, rule 4): the status snapshots from the RX word clock arrive every
//   few clocks while that clock runs; if none arrives for WdogCycles APB clocks, the RX word clock
//   (the forwarded clock divided by 4) is missing: the watchdog flag is set (sticky; a clear only
//   holds once the clock is back) and raises link_err_o, with the RX's train_error.
// Ports: APB slave (pclk_i, presetn_i, psel_i, penable_i, pwrite_i, paddr_i, pwdata_i, prdata_o,
//   pready_o, pslverr_o); cfg_o (settings, to snapshot_cdc); st_i, st_update_i (status copy from
//   snapshot_cdc, and its arrival pulse); breq_launch_o, breq_o, breq_busy_i, bans_i (the per-bit
//   access, to and from reqack_cdc); link_err_o.
// Clock domain: pclk_i only.
// Topology: settings registers, read multiplexer, address decoder, per-bit access flag,
//   watchdog counter and flag.

`timescale 1ns / 1ps

module apb_regs
  import ashwire_pkg::*;
#(
  parameter int unsigned WdogCycles = 64   // APB clocks without a status snapshot: clock missing
) (
  input  logic        pclk_i,
  input  logic        presetn_i,
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [11:0] paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,
  output cfg_t        cfg_o,
  input  st_t         st_i,
  input  logic        st_update_i,
  output logic        breq_launch_o,
  output breq_t       breq_o,
  input  logic        breq_busy_i,
  input  logic [15:0] bans_i,
  output logic        link_err_o
);

  localparam logic [5:0][11:0] TimeoutReset = {12'd64, 12'd64, 12'd96, 12'd1800, 12'd64, 12'd256};

  cfg_t       cfg_q, cfg_d;
  logic [7:0] wd_cnt_q, wd_cnt_d;
  logic       wd_flag_q, wd_flag_d;
  logic       clk_missing;

  // ---- decode ----
  logic       access, wr;
  logic       hit, ro;
  logic [31:0] rdata;
  logic [3:0] bidx;
  logic       in_bits;

  assign access  = psel_i && penable_i;
  assign wr      = access && pwrite_i;
  assign in_bits = (paddr_i[11:8] == 4'h1);
  assign bidx    = paddr_i[7:4];

  always_comb begin
    hit   = 1'b0;
    ro    = 1'b0;
    rdata = '0;
    if (paddr_i[1:0] == 2'b00) begin
      if (in_bits) begin
        // CODES, TRIMS (rw), ERRCNT (ro): the data comes back through reqack_cdc
        hit = (paddr_i[3:2] != 2'd3);
        ro  = (paddr_i[3:2] == 2'd2);
      end else if (paddr_i[11:8] == 4'h0) begin
        unique case (paddr_i[7:0])
          8'h00: begin
            hit   = 1'b1;
            rdata = {28'd0, cfg_q.trim_ovr, cfg_q.code_ovr, 2'b00};
          end
          8'h04: begin
            hit   = 1'b1;
            ro    = 1'b1;
            rdata = {10'd0, st_i.retries, 1'b0, st_i.reason, 1'b0, st_i.fail_phase, 1'b0,
                     st_i.phase, 2'b00, !clk_missing, wd_flag_q, st_i.train_error,
                     st_i.data_valid, st_i.rx_ready, st_i.busy};
          end
          8'h08: begin
            hit   = 1'b1;
            ro    = 1'b1;
            rdata = {16'd0, st_i.train_words};
          end
          8'h0c: begin
            hit   = 1'b1;
            ro    = 1'b1;
            rdata = {16'd0, st_i.fail_bits};
          end
          8'h10: begin
            hit   = 1'b1;
            rdata = {18'd0, cfg_q.span, 1'b0, cfg_q.min_width};
          end
          8'h20, 8'h24, 8'h28, 8'h2c, 8'h30, 8'h34: begin
            hit   = 1'b1;
            rdata = {20'd0, cfg_q.timeout[3'((paddr_i[7:0] - 8'h20) >> 2)]};
          end
          default: ;
        endcase
      end
    end
  end

  // ---- writes ----
  logic wr_ok;
  assign wr_ok = wr && hit && !ro && !in_bits;

  always_comb begin
    cfg_d = cfg_q;
    if (wr_ok) begin
      unique case (paddr_i[7:0])
        8'h00: begin
          cfg_d.start_cnt    = cfg_q.start_cnt + 2'(pwdata_i[0]);
          cfg_d.recentre_cnt = cfg_q.recentre_cnt + 2'(pwdata_i[1]);
          cfg_d.code_ovr     = pwdata_i[2];
          cfg_d.trim_ovr     = pwdata_i[3];
        end
        8'h10: begin
          cfg_d.min_width = pwdata_i[6:0];
          cfg_d.span      = pwdata_i[13:8];
        end
        default: begin  // the time-outs (the decoder let only them through)
          cfg_d.timeout[3'((paddr_i[7:0] - 8'h20) >> 2)] = pwdata_i[11:0];
        end
      endcase
    end
  end

  // ---- per-bit access: one request to the RX word clock, PREADY low until its answer ----
  logic bit_acc;        // an access to a mapped per-bit register, not a write to ERRCNT
  logic launched_q, launched_d;
  logic bready, berr;

  assign bit_acc = access && in_bits && hit && !(pwrite_i && ro);

  always_comb begin
    launched_d    = launched_q;
    breq_launch_o = 1'b0;
    bready        = 1'b1;
    berr          = 1'b0;
    if (bit_acc) begin
      if (clk_missing) begin
        berr       = 1'b1;          // no RX word clock: end at once, PSLVERR
        launched_d = 1'b0;
      end else if (!launched_q) begin
        bready = 1'b0;              // launch when the last request (maybe an abandoned one) is done
        if (!breq_busy_i) begin
          breq_launch_o = 1'b1;
          launched_d    = 1'b1;
        end
      end else if (breq_busy_i) begin
        bready = 1'b0;              // waiting for the answer
      end else begin
        launched_d = 1'b0;          // answered: the access ends on this clock
      end
    end
  end

  assign breq_o.wr    = pwrite_i;
  assign breq_o.sel   = paddr_i[3:2];
  assign breq_o.bidx  = bidx;
  assign breq_o.wdata = {pwdata_i[14:8], pwdata_i[6:0]};

  // ---- watchdog on the APB clock ----
  assign clk_missing = (wd_cnt_q >= 8'(WdogCycles));

  always_comb begin
    wd_cnt_d  = wd_cnt_q;
    wd_flag_d = wd_flag_q;
    if (st_update_i) begin
      wd_cnt_d = '0;
    end else if (!clk_missing) begin
      wd_cnt_d = wd_cnt_q + 8'd1;
    end
    if (wr_ok && !in_bits && paddr_i[7:0] == 8'h00 && pwdata_i[8]) wd_flag_d = 1'b0;
    if (clk_missing) wd_flag_d = 1'b1;
  end

  always_ff @(posedge pclk_i or negedge presetn_i) begin
    if (!presetn_i) begin
      cfg_q              <= '0;
      cfg_q.min_width    <= 7'd6;
      cfg_q.span         <= 6'd40;
      cfg_q.timeout      <= TimeoutReset;
      wd_cnt_q           <= '0;
      wd_flag_q          <= 1'b0;
      launched_q         <= 1'b0;
    end else begin
      cfg_q      <= cfg_d;
      launched_q <= launched_d;
      wd_cnt_q  <= wd_cnt_d;
      wd_flag_q <= wd_flag_d;
    end
  end

  logic unused_pwdata;
  assign unused_pwdata = ^{pwdata_i[31:15], pwdata_i[7]};

  assign prdata_o   = (access && !pwrite_i && hit && !berr) ? (in_bits ? {16'd0, bans_i} : rdata) : 32'd0;
  assign pready_o   = bready;
  assign pslverr_o  = access && bready && (!hit || (pwrite_i && ro) || berr);
  assign cfg_o      = cfg_q;
  assign link_err_o = wd_flag_q || st_i.train_error;

endmodule
