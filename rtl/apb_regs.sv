// APB registers and watchdog of the RX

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
            rdata = {8'd0, cfg_q.ui2, 2'b00, cfg_q.span, 1'b0, cfg_q.min_width};
          end
          8'h14: begin
            hit   = 1'b1;
            ro    = 1'b1;
            rdata = {16'd0, st_i.lost_bits};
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
          cfg_d.ui2       = pwdata_i[23:16];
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
  assign unused_pwdata = ^{pwdata_i[31:24], pwdata_i[15], pwdata_i[7]};

  assign prdata_o   = (access && !pwrite_i && hit && !berr) ? (in_bits ? {16'd0, bans_i} : rdata) : 32'd0;
  assign pready_o   = bready;
  assign pslverr_o  = access && bready && (!hit || (pwrite_i && ro) || berr);
  assign cfg_o      = cfg_q;
  assign link_err_o = wd_flag_q || st_i.train_error;

endmodule
