// rx_bit: the RX logic of one data bit.
//
// Function: moves the bit's des2to8 words into the RX word clock (elastic_buf), packs them into
//   16-bit words at the bit's slip (des8to16), delays them by whole words (word_delay), and
//   holds the bit's offset calibration (offset_cal, both slicers), deskew training (deskew_ctl)
//   and frame check (frame_check), with the register overrides of its codes and trims and a
//   saturating count of the frame checker's errors.
// Ports: clk_i, rst_ni (RX word clock, its synchronised reset); bclk_i (the bit's des2to8 ck250),
//   brst_ni (the chip's reset, synchronised here into bclk_i); q_i (q0..q7 of des2to8); the
//   common controls of train_seq and word_align (see rx_top); the analog controls code_e_o,
//   code_o_o (deskew e6..e0, o6..o0) and trim_e_o, trim_o_o (slicer {t5, t4..t0}); the aligned
//   word word_o with word_valid_o; status for train_seq and the registers.
// Clock domains: bclk_i (elastic buffer write side only), clk_i (the rest); the crossing is the
//   elastic buffer's.
// Topology: rst_sync, elastic_buf, des8to16, word_delay, offset_cal, deskew_ctl, frame_check.

`timescale 1ns / 1ps

module rx_bit (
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
  input  logic        recentre_i,
  input  logic [5:0]  span_i,
  input  logic [6:0]  min_width_i,
  input  logic        sw_active_i,
  input  logic [6:0]  sw_step_i,
  input  logic [6:0]  sw_rep_step_i,
  input  logic        sw_count_i,
  input  logic        sw_step_end_i,
  input  logic        sw_finish_i,
  input  logic [3:0]  slip_i,
  input  logic [2:0]  delay_i,
  input  logic        chk_clear_i,
  input  logic        chk_en_i,
  input  logic [2:0]  fpos_i,
  input  logic        cnt_clear_i,
  // register overrides
  input  logic        code_ovr_i,
  input  logic [6:0]  ovr_code_e_i,
  input  logic [6:0]  ovr_code_o_i,
  input  logic        trim_ovr_i,
  input  logic [5:0]  ovr_trim_e_i,
  input  logic [5:0]  ovr_trim_o_i,
  // to the analog bit
  output logic [6:0]  code_e_o,
  output logic [6:0]  code_o_o,
  output logic [5:0]  trim_e_o,
  output logic [5:0]  trim_o_o,
  // status
  output logic        eb_valid_o,
  output logic        cal_busy_o,
  output logic        cal_done_o,
  output logic        cal_range_err_o,
  output logic        at_target_o,
  output logic        desk_done_o,
  output logic        desk_fail_o,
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

  word_delay u_delay (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .valid_i (raw_valid),
    .word_i  (raw_word),
    .delay_i (delay_i),
    .valid_o (word_valid_o),
    .word_o  (word_o)
  );

  offset_cal #(
    .WordsPerStep (16),
    .PipeWords    (4)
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

  deskew_ctl #(
    .MaxWin      (4),
    .MaxCodeStep (8)
  ) u_deskew (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .byte_valid_i  (byte_valid),
    .byte_i        (byte_d),
    .wstb_i        (wstb_i),
    .sw_start_i    (sw_start_i),
    .recentre_i    (recentre_i),
    .span_i        (span_i),
    .min_width_i   (min_width_i),
    .sw_active_i   (sw_active_i),
    .sw_step_i     (sw_step_i),
    .sw_rep_step_i (sw_rep_step_i),
    .sw_count_i    (sw_count_i),
    .sw_step_end_i (sw_step_end_i),
    .sw_finish_i   (sw_finish_i),
    .ovr_en_i      (code_ovr_i),
    .ovr_e_i       (ovr_code_e_i),
    .ovr_o_i       (ovr_code_o_i),
    .code_e_o      (code_e_o),
    .code_o_o      (code_o_o),
    .at_target_o   (at_target_o),
    .done_o        (desk_done_o),
    .fail_o        (desk_fail_o)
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
      chk_err_q <= 1'b0;
      errcnt_q  <= '0;
    end else begin
      chk_err_q <= chk_err_d;
      errcnt_q  <= errcnt_d;
    end
  end

  // trims: offset_cal while it runs, else the override when enabled
  assign trim_e_o = (trim_ovr_i && !cal_busy) ? ovr_trim_e_i : cal_trim_e;
  assign trim_o_o = (trim_ovr_i && !cal_busy) ? ovr_trim_o_i : cal_trim_o;

  assign eb_valid_o  = byte_valid;
  assign cal_busy_o  = cal_busy;
  assign raw_valid_o = raw_valid;
  assign chk_err_o   = chk_err_q;
  assign errcnt_o    = errcnt_q;

endmodule
