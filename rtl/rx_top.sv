// RX logic of the ashwire data slice

`timescale 1ns / 1ps

module rx_top
  import ashwire_pkg::*;
(
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [15:0]       bclk_i,
  input  logic [15:0][7:0]  q_i,
  output logic [15:0][6:0]  code_e_o,
  output logic [15:0][6:0]  code_o_o,
  output logic [15:0][5:0]  trim_e_o,
  output logic [15:0][5:0]  trim_o_o,
  output logic              sb_req_o,
  input  logic              sb_ack_i,
  output logic [15:0][15:0] rx_word_o,
  output logic              rx_valid_o,
  output logic              rx_ready_o,
  output logic              train_error_o,
  input  logic              pclk_i,
  input  logic              presetn_i,
  input  logic              psel_i,
  input  logic              penable_i,
  input  logic              pwrite_i,
  input  logic [11:0]       paddr_i,
  input  logic [31:0]       pwdata_i,
  output logic [31:0]       prdata_o,
  output logic              pready_o,
  output logic              pslverr_o,
  output logic              link_err_o
);

  logic rst_n;

  rst_sync u_rst_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_n)
  );

  // ---- settings and status across the APB boundary ----
  cfg_t cfg_apb, cfg;
  st_t  st, st_apb;
  logic st_update;
  logic cfg_update;   // not used: the settings are read wherever they stand

  snapshot_cdc #(
    .Width ($bits(cfg_t))
  ) u_cfg_cdc (
    .src_clk_i    (pclk_i),
    .src_rst_ni   (presetn_i),
    .src_data_i   (cfg_apb),
    .dst_clk_i    (clk_i),
    .dst_rst_ni   (rst_n),
    .dst_data_o   (cfg),
    .dst_update_o (cfg_update)
  );

  snapshot_cdc #(
    .Width ($bits(st_t))
  ) u_st_cdc (
    .src_clk_i    (clk_i),
    .src_rst_ni   (rst_n),
    .src_data_i   (st),
    .dst_clk_i    (pclk_i),
    .dst_rst_ni   (presetn_i),
    .dst_data_o   (st_apb),
    .dst_update_o (st_update)
  );

  // ---- the per-bit registers: one request and its answer at a time ----
  logic        breq_launch, breq_busy, breq_valid;
  breq_t       breq_apb, breq;
  logic [15:0] bans_apb, bans;

  apb_regs u_regs (
    .pclk_i        (pclk_i),
    .presetn_i     (presetn_i),
    .psel_i        (psel_i),
    .penable_i     (penable_i),
    .pwrite_i      (pwrite_i),
    .paddr_i       (paddr_i),
    .pwdata_i      (pwdata_i),
    .prdata_o      (prdata_o),
    .pready_o      (pready_o),
    .pslverr_o     (pslverr_o),
    .cfg_o         (cfg_apb),
    .st_i          (st_apb),
    .st_update_i   (st_update),
    .breq_launch_o (breq_launch),
    .breq_o        (breq_apb),
    .breq_busy_i   (breq_busy),
    .bans_i        (bans_apb),
    .link_err_o    (link_err_o)
  );

  reqack_cdc #(
    .ReqW ($bits(breq_t)),
    .AnsW (16)
  ) u_breq_cdc (
    .src_clk_i   (pclk_i),
    .src_rst_ni  (presetn_i),
    .launch_i    (breq_launch),
    .req_i       (breq_apb),
    .busy_o      (breq_busy),
    .ans_o       (bans_apb),
    .dst_clk_i   (clk_i),
    .dst_rst_ni  (rst_n),
    .dst_valid_o (breq_valid),
    .dst_req_o   (breq),
    .dst_ans_i   (bans)
  );

  // requests: a change of the request counts (the settings copy starts at reset values after rst_n)
  logic [1:0] start_prev_q, recentre_prev_q;
  logic       start_req, recentre_req;
  assign start_req    = (cfg.start_cnt != start_prev_q);
  assign recentre_req = (cfg.recentre_cnt != recentre_prev_q);

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      start_prev_q    <= 2'd0;
      recentre_prev_q <= 2'd0;
    end else begin
      start_prev_q    <= cfg.start_cnt;
      recentre_prev_q <= cfg.recentre_cnt;
    end
  end

  // ---- sequencer, sideband, alignment ----
  logic        sb_send, sb_busy, sb_ack;
  logic [1:0]  sb_cmd, sb_ack_cmd;
  logic        wstb, eb_restart, cal_start;
  logic        sw_start, sw_recentre, sw_active, sw_count, sw_step_end, sw_finish;
  logic [6:0]  sw_step, sw_rep_step;
  logic        al_clear, al_capture, al_apply, al_all_found, al_spread;
  logic        chk_clear, chk_en, cnt_clear;
  logic [2:0]  fpos;
  logic        busy, rx_ready, dv, train_error;
  logic [2:0]  phase, fail_phase, reason;
  logic [1:0]  retries;
  logic [15:0] train_words, fail_bits;

  logic [15:0]       eb_valid, cal_busy, cal_done, cal_range, at_target, desk_fail, lost, missing;
  logic [15:0][SweepErrW-1:0] err_e, err_o;
  logic [15:0][6:0]  lo_e, lo_o, trained_e, trained_o;
  logic              desk_busy, desk_done;
  logic [15:0]       mk_found, raw_valid, mk_err, chk_err, is_marker, is_end;
  logic [15:0][3:0]  mk_slip, slip;
  logic [15:0][2:0]  delay;
  logic [15:0][15:0] errcnt;
  logic [15:0][13:0] codes;
  logic [15:0][11:0] trims;
  logic [15:0]       wr_codes, wr_trims;
  logic [15:0]       word_valid;
  logic [15:0][15:0] word;
  logic              words_equal;

  rx_sideband u_sideband (
    .clk_i    (clk_i),
    .rst_ni   (rst_n),
    .send_i   (sb_send),
    .cmd_i    (sb_cmd),
    .busy_o   (sb_busy),
    .sb_req_o (sb_req_o),
    .sb_ack_i (sb_ack_i),
    .ack_o     (sb_ack),
    .ack_cmd_o (sb_ack_cmd)
  );

  train_seq u_seq (
    .clk_i          (clk_i),
    .rst_ni         (rst_n),
    .start_i        (start_req),
    .recentre_i     (recentre_req),
    .timeout_i      (cfg.timeout),
    .span_i         (cfg.span),
    .sb_send_o      (sb_send),
    .sb_cmd_o       (sb_cmd),
    .sb_busy_i      (sb_busy),
    .sb_ack_i       (sb_ack),
    .sb_ack_cmd_i   (sb_ack_cmd),
    .wstb_o         (wstb),
    .eb_restart_o   (eb_restart),
    .eb_valid_i     (eb_valid),
    .cal_start_o    (cal_start),
    .cal_busy_i     (cal_busy),
    .cal_done_i     (cal_done),
    .cal_range_i    (cal_range),
    .sw_start_o     (sw_start),
    .sw_recentre_o  (sw_recentre),
    .sw_active_o    (sw_active),
    .sw_step_o      (sw_step),
    .sw_rep_step_o  (sw_rep_step),
    .sw_count_o     (sw_count),
    .sw_step_end_o  (sw_step_end),
    .sw_finish_o    (sw_finish),
    .at_target_i    (at_target),
    .desk_busy_i    (desk_busy),
    .desk_done_i    ({16{desk_done}}),
    .desk_fail_i    (desk_fail),
    .al_clear_o     (al_clear),
    .al_capture_o   (al_capture),
    .al_apply_o     (al_apply),
    .al_all_found_i (al_all_found),
    .al_spread_i    (al_spread),
    .chk_clear_o    (chk_clear),
    .chk_en_o       (chk_en),
    .fpos_o         (fpos),
    .cnt_clear_o    (cnt_clear),
    .wvalid_i       (word_valid[0]),
    .is_marker_i    (is_marker),
    .is_end_i       (is_end),
    .mk_err_i       (mk_err),
    .chk_err_i      (chk_err),
    .words_equal_i  (words_equal),
    .busy_o         (busy),
    .rx_ready_o     (rx_ready),
    .data_valid_o   (dv),
    .train_error_o  (train_error),
    .phase_o        (phase),
    .fail_phase_o   (fail_phase),
    .reason_o       (reason),
    .retries_o      (retries),
    .train_words_o  (train_words),
    .fail_bits_o    (fail_bits)
  );

  word_align #(
    .MaxDelay (MaxWordDelay)
  ) u_align (
    .clk_i        (clk_i),
    .rst_ni       (rst_n),
    .clear_i      (al_clear),
    .capture_i    (al_capture),
    .apply_i      (al_apply),
    .wvalid_i     (raw_valid[0]),
    .mk_found_i   (mk_found),
    .mk_slip_i    (mk_slip),
    .slip_o       (slip),
    .delay_o      (delay),
    .all_found_o  (al_all_found),
    .spread_err_o (al_spread)
  );

  // ---- the deskew choice of the 16 bits: one engine visiting them in turn ----
  deskew_engine u_desk (
    .clk_i         (clk_i),
    .rst_ni        (rst_n),
    .sw_start_i    (sw_start),
    .recentre_i    (sw_recentre),
    .span_i        (cfg.span),
    .min_width_i   (cfg.min_width),
    .ui2_i         (cfg.ui2),
    .sw_rep_step_i (sw_rep_step),
    .sw_step_end_i (sw_step_end),
    .sw_finish_i   (sw_finish),
    .err_e_i       (err_e),
    .err_o_i       (err_o),
    .lost_i        (lost),
    .lo_e_o        (lo_e),
    .lo_o_o        (lo_o),
    .trained_e_o   (trained_e),
    .trained_o_o   (trained_o),
    .busy_o        (desk_busy),
    .done_o        (desk_done),
    .fail_o        (desk_fail)
  );

  // ---- the 16 bits ----
  for (genvar b = 0; b < 16; b++) begin : g_bit
    rx_bit u_bit (
      .clk_i           (clk_i),
      .rst_ni          (rst_n),
      .bclk_i          (bclk_i[b]),
      .brst_ni         (rst_ni),
      .q_i             (q_i[b]),
      .wstb_i          (wstb),
      .eb_restart_i    (eb_restart),
      .cal_start_i     (cal_start),
      .sw_start_i      (sw_start),
      .sw_active_i     (sw_active),
      .sw_step_i       (sw_step),
      .sw_count_i      (sw_count),
      .sw_step_end_i   (sw_step_end),
      .lo_e_i          (lo_e[b]),
      .lo_o_i          (lo_o[b]),
      .trained_e_i     (trained_e[b]),
      .trained_o_i     (trained_o[b]),
      .slip_i          (slip[b]),
      .delay_i         (delay[b]),
      .chk_clear_i     (chk_clear),
      .chk_en_i        (chk_en),
      .fpos_i          (fpos),
      .cnt_clear_i     (cnt_clear),
      .code_ovr_i      (cfg.code_ovr),
      .trim_ovr_i      (cfg.trim_ovr),
      .ovr_wr_codes_i  (wr_codes[b]),
      .ovr_wr_trims_i  (wr_trims[b]),
      .ovr_wdata_i     (breq.wdata),
      .code_e_o        (code_e_o[b]),
      .code_o_o        (code_o_o[b]),
      .trim_e_o        (trim_e_o[b]),
      .trim_o_o        (trim_o_o[b]),
      .codes_o         (codes[b]),
      .trims_o         (trims[b]),
      .eb_valid_o      (eb_valid[b]),
      .cal_busy_o      (cal_busy[b]),
      .cal_done_o      (cal_done[b]),
      .cal_range_err_o (cal_range[b]),
      .at_target_o     (at_target[b]),
      .lost_o          (lost[b]),
      .missing_o       (missing[b]),
      .err_e_o         (err_e[b]),
      .err_o_o         (err_o[b]),
      .mk_found_o      (mk_found[b]),
      .mk_slip_o       (mk_slip[b]),
      .raw_valid_o     (raw_valid[b]),
      .mk_err_o        (mk_err[b]),
      .chk_err_o       (chk_err[b]),
      .is_marker_o     (is_marker[b]),
      .is_end_o        (is_end[b]),
      .errcnt_o        (errcnt[b]),
      .word_o          (word[b]),
      .word_valid_o    (word_valid[b])
    );
  end

  always_comb begin
    words_equal = 1'b1;
    for (int b = 1; b < 16; b++) begin
      if (word[b] != word[0]) words_equal = 1'b0;
    end
  end

  // ---- per-bit register access (RX side of reqack_cdc) ----
  always_comb begin
    for (int b = 0; b < 16; b++) begin
      wr_codes[b] = breq_valid && breq.wr && breq.bidx == 4'(b) && breq.sel == BrCodes;
      wr_trims[b] = breq_valid && breq.wr && breq.bidx == 4'(b) && breq.sel == BrTrims;
    end
    unique case (breq.sel)
      BrCodes: bans = {1'b0, codes[breq.bidx][13:7], 1'b0, codes[breq.bidx][6:0]};
      BrTrims: bans = {2'b00, trims[breq.bidx][11:6], 2'b00, trims[breq.bidx][5:0]};
      default: bans = errcnt[breq.bidx];
    endcase
  end

  // ---- word clocks that went missing since the last request ----
  logic [15:0] lost_seen_q, lost_seen_d;

  always_comb begin
    lost_seen_d = lost_seen_q;
    if (start_req || (recentre_req && dv)) lost_seen_d = '0;
    lost_seen_d = lost_seen_d | missing;
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      lost_seen_q <= '0;
    end else begin
      lost_seen_q <= lost_seen_d;
    end
  end

  // ---- status to the registers ----
  always_comb begin
    st.busy        = busy;
    st.rx_ready    = rx_ready;
    st.data_valid  = dv;
    st.train_error = train_error;
    st.phase       = phase;
    st.fail_phase  = fail_phase;
    st.reason      = reason;
    st.retries     = retries;
    st.train_words = train_words;
    st.fail_bits   = fail_bits;
    st.lost_bits   = lost_seen_q;
  end

  // ---- mission words ----
  assign rx_word_o     = word;
  assign rx_valid_o    = word_valid[0] && dv;
  assign rx_ready_o    = rx_ready;
  assign train_error_o = train_error;

  logic unused;
  assign unused = ^{word_valid[15:1], raw_valid[15:1], cfg_update};

endmodule
