// deskew_ctl: deskew training of one RX bit: per-slicer error maps, the pair of windows, codes.
//
// Function: during a sweep (sequenced by train_seq for all 16 bits at once) the two lines' codes
//   step together through the swept span, one code a step; each slicer's decisions (slicer_e's
//   are q0, q2, q4, q6 of des2to8's word, slicer_o's q1, q3, q5, q7) are checked by their own
//   self-synchronising PRBS7 checker, and the errors of the counted words of each step give that
//   line's pass bit (no error) for the code, fed to that line's window_track. After the sweep:
//   - full training (every one of the 128 codes of both lines, no coarse pass, the training
//     rules, rule 2): the earliest pair of complete windows, one a line, whose centres differ by less
//     than half a UI (rule 1): the o window's centre lies between the middles of the failing
//     regions on either side of the e window, and the e window's centre between those of the o
//     window (each middle is half a UI from the window's centre, measured on the line's own
//     map; the two lines of a bit are one cell's matched lines, so codes compare as delays).
//     Earliest: the smallest sum of the two centres. Each line's code is its window's centre.
//   - re-centre (a sweep of 2 * span + 1 codes around each line's trained code): each line's
//     complete window that holds its trained code; its centre.
//   No such pair or window: fail_o, and the trained codes stay as they were (never a guess).
//   The code put out moves towards its target (sweep code, override or trained code) by at most
//   MaxCodeStep codes a word, as the deskew cell asks (its header: change codes by small
//   steps); at_target_o says it has arrived.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); byte_valid_i, byte_i (the
//   bit's elastic-buffer output); wstb_i (word strobe); sweep control from train_seq (sw_start_i,
//   recentre_i, span_i, min_width_i, sw_active_i, sw_step_i (the code step), sw_rep_step_i (the
//   step whose counts sw_step_end_i reports), sw_count_i, sw_step_end_i,
//   sw_finish_i); ovr_en_i, ovr_e_i, ovr_o_i (register override of the codes); code_e_o,
//   code_o_o (to the deskew cell, e6..e0 and o6..o0); at_target_o;
//   done_o (pulse: the choice is made), fail_o (level, valid with done_o, until the next
//   sweep).
// Topology: two PRBS7 checkers (4 bits a word each), two error counters, two window_tracks, the
//   pair search (one candidate pair a clock, MaxWin x MaxWin clocks), trained-code registers and
//   two ramped code registers.

`timescale 1ns / 1ps

module deskew_ctl #(
  parameter int unsigned MaxWin      = 4,   // windows kept a line
  parameter int unsigned MaxCodeStep = 8    // largest code change a word: about 100 ps at slow (deskew cell: small steps)
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       byte_valid_i,
  input  logic [7:0] byte_i,
  input  logic       wstb_i,
  input  logic       sw_start_i,
  input  logic       recentre_i,
  input  logic [5:0] span_i,
  input  logic [6:0] min_width_i,
  input  logic       sw_active_i,
  input  logic [6:0] sw_step_i,
  input  logic [6:0] sw_rep_step_i,
  input  logic       sw_count_i,
  input  logic       sw_step_end_i,
  input  logic       sw_finish_i,
  input  logic       ovr_en_i,
  input  logic [6:0] ovr_e_i,
  input  logic [6:0] ovr_o_i,
  output logic [6:0] code_e_o,
  output logic [6:0] code_o_o,
  output logic       at_target_o,
  output logic       done_o,
  output logic       fail_o
);

  localparam int unsigned IdxW = $clog2(MaxWin);

  // ---- per-slicer PRBS7 checkers on the bit's words ----
  logic [3:0] dec_e, dec_o;
  logic [2:0] err_e, err_o;
  assign dec_e = {byte_i[6], byte_i[4], byte_i[2], byte_i[0]};
  assign dec_o = {byte_i[7], byte_i[5], byte_i[3], byte_i[1]};

  prbs7_check #(
    .Width (4)
  ) u_check_e (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .clear_i (1'b0),
    .valid_i (byte_valid_i),
    .data_i  (dec_e),
    .err_o   (err_e)
  );

  prbs7_check #(
    .Width (4)
  ) u_check_o (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .clear_i (1'b0),
    .valid_i (byte_valid_i),
    .data_i  (dec_o),
    .err_o   (err_o)
  );

  // ---- error counts of the current step (saturating) ----
  logic [7:0] cnt_e_q, cnt_e_d, cnt_o_q, cnt_o_d;

  always_comb begin
    cnt_e_d = cnt_e_q;
    cnt_o_d = cnt_o_q;
    if (sw_start_i || sw_step_end_i) begin
      cnt_e_d = '0;
      cnt_o_d = '0;
    end else if (sw_count_i && byte_valid_i) begin
      cnt_e_d = (cnt_e_q > 8'd250) ? 8'd255 : cnt_e_q + 8'(err_e);
      cnt_o_d = (cnt_o_q > 8'd250) ? 8'd255 : cnt_o_q + 8'(err_o);
    end
  end

  // ---- swept span of each line ----
  logic       recentre_q;
  logic [6:0] lo_e_q, lo_o_q;
  logic [6:0] lo_e_n, lo_o_n, hi_e_n, hi_o_n;
  logic [6:0] trained_e_q, trained_e_d, trained_o_q, trained_o_d;

  function automatic logic [6:0] span_lo(input logic [6:0] centre, input logic [5:0] span);
    logic [7:0] top;   // the highest first code that keeps the span inside 0..127
    top = 8'd127 - {1'b0, span, 1'b0};
    if ({1'b0, centre} <= {2'b00, span}) return 7'd0;
    if ({1'b0, centre} - {2'b00, span} > top) return top[6:0];
    return centre - {1'b0, span};
  endfunction

  always_comb begin
    if (recentre_i) begin
      lo_e_n = span_lo(trained_e_q, span_i);
      lo_o_n = span_lo(trained_o_q, span_i);
      hi_e_n = lo_e_n + {span_i, 1'b0};
      hi_o_n = lo_o_n + {span_i, 1'b0};
    end else begin
      lo_e_n = 7'd0;
      lo_o_n = 7'd0;
      hi_e_n = 7'd127;
      hi_o_n = 7'd127;
    end
  end

  // ---- window trackers ----
  logic [MaxWin-1:0]      wv_e, wv_o;
  logic [MaxWin-1:0][6:0] wa_e, wa_o, wb_e, wb_o;
  logic [MaxWin-1:0][8:0] wlo_e, wlo_o, whi_e, whi_o;

  window_track #(
    .MaxWin (MaxWin)
  ) u_track_e (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .start_i       (sw_start_i),
    .lo_i          (lo_e_n),
    .hi_i          (hi_e_n),
    .min_width_i   (min_width_i),
    .step_i        (sw_step_end_i),
    .code_i        (lo_e_q + sw_rep_step_i),
    .pass_i        (cnt_e_q == 8'd0),
    .finish_i      (sw_finish_i),
    .win_valid_o   (wv_e),
    .win_a_o       (wa_e),
    .win_b_o       (wb_e),
    .win_mid_lo2_o (wlo_e),
    .win_mid_hi2_o (whi_e)
  );

  window_track #(
    .MaxWin (MaxWin)
  ) u_track_o (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .start_i       (sw_start_i),
    .lo_i          (lo_o_n),
    .hi_i          (hi_o_n),
    .min_width_i   (min_width_i),
    .step_i        (sw_step_end_i),
    .code_i        (lo_o_q + sw_rep_step_i),
    .pass_i        (cnt_o_q == 8'd0),
    .finish_i      (sw_finish_i),
    .win_valid_o   (wv_o),
    .win_a_o       (wa_o),
    .win_b_o       (wb_o),
    .win_mid_lo2_o (wlo_o),
    .win_mid_hi2_o (whi_o)
  );

  // ---- the choice ----
  typedef enum logic [1:0] {
    SrIdle   = 2'd0,
    SrPairs  = 2'd1,   // full training: one candidate pair a clock
    SrCentre = 2'd2,   // re-centre: the windows holding the trained codes
    SrDone   = 2'd3
  } search_e;

  search_e         sr_q, sr_d;
  logic [IdxW-1:0] ie_q, ie_d, io_q, io_d;
  logic            best_v_q, best_v_d;
  logic [9:0]      best_sum_q, best_sum_d;
  logic [8:0]      best_e2_q, best_e2_d, best_o2_q, best_o2_d;
  logic            fail_q, fail_d;
  logic            done_q, done_d;

  logic [8:0] ce2, co2;
  logic       pair_ok;
  assign ce2     = {2'b00, wa_e[ie_q]} + {2'b00, wb_e[ie_q]};
  assign co2     = {2'b00, wa_o[io_q]} + {2'b00, wb_o[io_q]};
  assign pair_ok = wv_e[ie_q] && wv_o[io_q] &&
                   (wlo_e[ie_q] < co2) && (co2 < whi_e[ie_q]) &&
                   (wlo_o[io_q] < ce2) && (ce2 < whi_o[io_q]);

  // re-centre: the window of each line that holds its trained code
  logic       hold_e_v, hold_o_v;
  logic [8:0] hold_e2, hold_o2;
  always_comb begin
    hold_e_v = 1'b0;
    hold_o_v = 1'b0;
    hold_e2  = '0;
    hold_o2  = '0;
    for (int i = MaxWin - 1; i >= 0; i--) begin
      if (wv_e[i] && wa_e[i] <= trained_e_q && trained_e_q <= wb_e[i]) begin
        hold_e_v = 1'b1;
        hold_e2  = {2'b00, wa_e[i]} + {2'b00, wb_e[i]};
      end
      if (wv_o[i] && wa_o[i] <= trained_o_q && trained_o_q <= wb_o[i]) begin
        hold_o_v = 1'b1;
        hold_o2  = {2'b00, wa_o[i]} + {2'b00, wb_o[i]};
      end
    end
  end

  always_comb begin
    sr_d        = sr_q;
    ie_d        = ie_q;
    io_d        = io_q;
    best_v_d    = best_v_q;
    best_sum_d  = best_sum_q;
    best_e2_d   = best_e2_q;
    best_o2_d   = best_o2_q;
    fail_d      = fail_q;
    trained_e_d = trained_e_q;
    trained_o_d = trained_o_q;
    done_d      = 1'b0;

    if (sw_start_i) begin
      sr_d     = SrIdle;
      fail_d   = 1'b0;
      best_v_d = 1'b0;
    end else begin
      unique case (sr_q)
        SrIdle: begin
          if (sw_finish_i) begin
            sr_d     = recentre_q ? SrCentre : SrPairs;
            ie_d     = '0;
            io_d     = '0;
            best_v_d = 1'b0;
          end
        end
        SrPairs: begin
          // (the trackers have taken the finish on the clock before this one)
          if (pair_ok && (!best_v_q || ({1'b0, ce2} + {1'b0, co2}) < best_sum_q)) begin
            best_v_d   = 1'b1;
            best_sum_d = {1'b0, ce2} + {1'b0, co2};
            best_e2_d  = ce2;
            best_o2_d  = co2;
          end
          io_d = io_q + IdxW'(1);
          if (io_q == IdxW'(MaxWin - 1)) begin
            ie_d = ie_q + IdxW'(1);
            if (ie_q == IdxW'(MaxWin - 1)) sr_d = SrDone;
          end
        end
        SrCentre: begin
          best_v_d  = hold_e_v && hold_o_v;
          best_e2_d = hold_e2;
          best_o2_d = hold_o2;
          sr_d      = SrDone;
        end
        default: begin  // SrDone: apply once
          if (best_v_q) begin
            trained_e_d = best_e2_q[7:1];
            trained_o_d = best_o2_q[7:1];
          end
          fail_d = !best_v_q;
          done_d = 1'b1;
          sr_d   = SrIdle;
        end
      endcase
    end
  end

  // ---- code outputs: target, ramped ----
  logic [6:0] tgt_e, tgt_o;
  logic [6:0] code_e_q, code_e_d, code_o_q, code_o_d;

  assign tgt_e = sw_active_i ? (lo_e_q + sw_step_i) : (ovr_en_i ? ovr_e_i : trained_e_q);
  assign tgt_o = sw_active_i ? (lo_o_q + sw_step_i) : (ovr_en_i ? ovr_o_i : trained_o_q);

  function automatic logic [6:0] ramp(input logic [6:0] cur, input logic [6:0] tgt);
    if (tgt > cur) return (tgt - cur > 7'(MaxCodeStep)) ? cur + 7'(MaxCodeStep) : tgt;
    if (tgt < cur) return (cur - tgt > 7'(MaxCodeStep)) ? cur - 7'(MaxCodeStep) : tgt;
    return cur;
  endfunction

  always_comb begin
    code_e_d = code_e_q;
    code_o_d = code_o_q;
    if (wstb_i) begin
      code_e_d = ramp(code_e_q, tgt_e);
      code_o_d = ramp(code_o_q, tgt_o);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_e_q     <= '0;
      cnt_o_q     <= '0;
      recentre_q  <= 1'b0;
      lo_e_q      <= '0;
      lo_o_q      <= '0;
      trained_e_q <= '0;
      trained_o_q <= '0;
      sr_q        <= SrIdle;
      ie_q        <= '0;
      io_q        <= '0;
      best_v_q    <= 1'b0;
      best_sum_q  <= '0;
      best_e2_q   <= '0;
      best_o2_q   <= '0;
      fail_q      <= 1'b0;
      done_q      <= 1'b0;
      code_e_q    <= '0;
      code_o_q    <= '0;
    end else begin
      cnt_e_q     <= cnt_e_d;
      cnt_o_q     <= cnt_o_d;
      if (sw_start_i) begin
        recentre_q <= recentre_i;
        lo_e_q     <= lo_e_n;
        lo_o_q     <= lo_o_n;
      end
      trained_e_q <= trained_e_d;
      trained_o_q <= trained_o_d;
      sr_q        <= sr_d;
      ie_q        <= ie_d;
      io_q        <= io_d;
      best_v_q    <= best_v_d;
      best_sum_q  <= best_sum_d;
      best_e2_q   <= best_e2_d;
      best_o2_q   <= best_o2_d;
      fail_q      <= fail_d;
      done_q      <= done_d;
      code_e_q    <= code_e_d;
      code_o_q    <= code_o_d;
    end
  end

  assign code_e_o     = code_e_q;
  assign code_o_o     = code_o_q;
  assign at_target_o  = (code_e_q == tgt_e) && (code_o_q == tgt_o);
  assign done_o       = done_q;
  assign fail_o       = fail_q;

endmodule
