// RX logic of one data bit

`timescale 1ns / 1ps

module rx_bit
  import ashwire_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        bclk_i,
  input  logic        brst_ni,
  input  logic [7:0]  q_i,
  // common controls
  input  logic        wstb_i,
  input  logic        eb_restart_i,
  input  logic        cal_start_i,
  input  logic        sw_start_i,
  input  logic        sw_active_i,
  input  logic [6:0]  sw_step_i,
  input  logic        sw_count_i,
  input  logic        sw_step_end_i,
  // from deskew_engine
  input  logic [6:0]  lo_e_i,
  input  logic [6:0]  lo_o_i,
  input  logic [6:0]  trained_e_i,
  input  logic [6:0]  trained_o_i,
  input  logic [3:0]  slip_i,
  input  logic [2:0]  delay_i,
  input  logic        chk_clear_i,
  input  logic        chk_en_i,
  input  logic [2:0]  fpos_i,
  input  logic        cnt_clear_i,
  // register overrides
  input  logic        code_ovr_i,
  input  logic        trim_ovr_i,
  input  logic        ovr_wr_codes_i,
  input  logic        ovr_wr_trims_i,
  input  logic [13:0] ovr_wdata_i,
  // to the analog bit, on bclk_i
  output logic [6:0]  code_e_o,
  output logic [6:0]  code_o_o,
  output logic [5:0]  trim_e_o,
  output logic [5:0]  trim_o_o,
  // in use (RX side), for the registers
  output logic [13:0] codes_o,
  output logic [11:0] trims_o,
  // status
  output logic        eb_valid_o,
  output logic        cal_busy_o,
  output logic        cal_done_o,
  output logic        cal_range_err_o,
  output logic        at_target_o,
  output logic        lost_o,
  output logic        missing_o,
  output logic [SweepErrW-1:0] err_e_o,
  output logic [SweepErrW-1:0] err_o_o,
  output logic        mk_found_o,
  output logic [3:0]  mk_slip_o,
  output logic        raw_valid_o,
  output logic        mk_err_o,
  output logic        chk_err_o,
  output logic        is_marker_o,
  output logic        is_end_o,
  output logic [15:0] errcnt_o,
  // the aligned word
  output logic [15:0] word_o,
  output logic        word_valid_o
);

  logic        brst_n;
  logic [7:0]  byte_d;
  logic        byte_valid;
  logic [15:0] raw_word;
  logic        raw_valid;
  logic [5:0]  cal_trim_e, cal_trim_o;
  logic        cal_busy;
  logic [4:0]  fc_err;
  logic        chk_err_q, chk_err_d;
  logic [15:0] errcnt_q, errcnt_d;
  logic [6:0]  ovr_code_e_q, ovr_code_o_q;
  logic [5:0]  ovr_trim_e_q, ovr_trim_o_q;
  logic [6:0]  tgt_e, tgt_o;
  logic [5:0]  trim_e, trim_o;
  logic [6:0]  use_code_e, use_code_o;
  logic        missing;
  logic [5:0]  use_trim_e, use_trim_o;

  rst_sync u_brst_sync (
    .clk_i  (bclk_i),
    .rst_ni (brst_ni),
    .rst_no (brst_n)
  );

  elastic_buf u_eb (
    .wclk_i    (bclk_i),
    .wrst_ni   (brst_n),
    .wdata_i   (q_i),
    .rclk_i    (clk_i),
    .rrst_ni   (rst_ni),
    .restart_i (eb_restart_i),
    .rdata_o   (byte_d),
    .rvalid_o  (byte_valid)
  );

  des8to16 u_des (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .byte_valid_i (byte_valid),
    .byte_i       (byte_d),
    .wstb_i       (wstb_i),
    .slip_i       (slip_i),
    .word_o       (raw_word),
    .word_valid_o (raw_valid),
    .mk_found_o   (mk_found_o),
    .mk_slip_o    (mk_slip_o)
  );

  word_delay #(
    .MaxDelay (ashwire_pkg::MaxWordDelay)
  ) u_delay (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .valid_i (raw_valid),
    .word_i  (raw_word),
    .delay_i (delay_i),
    .valid_o (word_valid_o),
    .word_o  (word_o)
  );

  // PipeWords 7: a trim reaches the slicer through bit_ctl_cdc (up to 20 ns), the slicer, des2to8,
  // the elastic buffer and des8to16's window before a word is made wholly at it (logic
  // description, "Clocks and crossings")
  offset_cal #(
    .WordsPerStep (16),
    .PipeWords    (7)
  ) u_cal (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .start_i      (cal_start_i),
    .word_valid_i (raw_valid && byte_valid),
    .word_i       (raw_word),
    .trim_e_o     (cal_trim_e),
    .trim_o_o     (cal_trim_o),
    .busy_o       (cal_busy),
    .done_o       (cal_done_o),
    .range_err_o  (cal_range_err_o)
  );

  deskew_ctl u_deskew (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .byte_valid_i  (byte_valid),
    .byte_i        (byte_d),
    .sw_start_i    (sw_start_i),
    .sw_active_i   (sw_active_i),
    .sw_step_i     (sw_step_i),
    .sw_count_i    (sw_count_i),
    .sw_step_end_i (sw_step_end_i),
    .err_e_o       (err_e_o),
    .err_o_o       (err_o_o),
    .lo_e_i        (lo_e_i),
    .lo_o_i        (lo_o_i),
    .trained_e_i   (trained_e_i),
    .trained_o_i   (trained_o_i),
    .ovr_en_i      (code_ovr_i),
    .ovr_e_i       (ovr_code_e_q),
    .ovr_o_i       (ovr_code_o_q),
    .ovr_wr_i      (ovr_wr_codes_i),
    .missing_i     (missing),
    .lost_o        (lost_o),
    .tgt_e_o       (tgt_e),
    .tgt_o_o       (tgt_o)
  );

  frame_check u_frame (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .valid_i     (word_valid_o),
    .word_i      (word_o),
    .clear_i     (chk_clear_i),
    .en_i        (chk_en_i),
    .fpos_i      (fpos_i),
    .mk_err_o    (mk_err_o),
    .err_o       (fc_err),
    .is_marker_o (is_marker_o),
    .is_end_o    (is_end_o)
  );

  // sticky PRBS7 error of the check, and the saturating error counter of the registers
  always_comb begin
    chk_err_d = chk_err_q;
    errcnt_d  = errcnt_q;
    if (chk_clear_i) chk_err_d = 1'b0;
    else if (fc_err != '0) chk_err_d = 1'b1;
    if (cnt_clear_i) begin
      errcnt_d = '0;
    end else if (fc_err != '0) begin
      errcnt_d = (errcnt_q > 16'hffff - 16'd16) ? 16'hffff : errcnt_q + 16'(fc_err);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_err_q    <= 1'b0;
      errcnt_q     <= '0;
      ovr_code_e_q <= '0;
      ovr_code_o_q <= '0;
      ovr_trim_e_q <= '0;
      ovr_trim_o_q <= '0;
    end else begin
      chk_err_q <= chk_err_d;
      errcnt_q  <= errcnt_d;
      if (ovr_wr_codes_i) begin
        ovr_code_e_q <= ovr_wdata_i[6:0];
        ovr_code_o_q <= ovr_wdata_i[13:7];
      end
      if (ovr_wr_trims_i) begin
        ovr_trim_e_q <= ovr_wdata_i[5:0];
        ovr_trim_o_q <= ovr_wdata_i[12:7];
      end
    end
  end

  // trims: offset_cal while it runs, else the override when enabled
  assign trim_e = (trim_ovr_i && !cal_busy) ? ovr_trim_e_q : cal_trim_e;
  assign trim_o = (trim_ovr_i && !cal_busy) ? ovr_trim_o_q : cal_trim_o;

  // codes and trims into the bit's own word clock, codes in steps of at most 8
  bit_ctl_cdc #(
    .MaxCodeStep (8)
  ) u_ctl_cdc (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .tgt_e_i   (tgt_e),
    .tgt_o_i   (tgt_o),
    .trim_e_i  (trim_e),
    .trim_o_i  (trim_o),
    .code_e_o  (use_code_e),
    .code_o_o  (use_code_o),
    .trim_e_o  (use_trim_e),
    .trim_o_o  (use_trim_o),
    .arrived_o (at_target_o),
    .missing_o (missing),
    .bclk_i    (bclk_i),
    .brst_ni   (brst_n),
    .bcode_e_o (code_e_o),
    .bcode_o_o (code_o_o),
    .btrim_e_o (trim_e_o),
    .btrim_o_o (trim_o_o)
  );

  assign codes_o = {use_code_o, use_code_e};
  assign trims_o = {use_trim_o, use_trim_e};

  assign missing_o   = missing;
  assign eb_valid_o  = byte_valid;
  assign cal_busy_o  = cal_busy;
  assign raw_valid_o = raw_valid;
  assign chk_err_o   = chk_err_q;
  assign errcnt_o    = errcnt_q;

endmodule
