// train_seq: the training sequencer of the RX (all 16 bits at once).
//
// Function: runs the training and keeps its status. Phases (architecture, "Training and logic";
//   the training rules 1 to 4; the logic description has the word budget):
//   CAL      sideband CmdIdle (data drivers idle), elastic buffers restarted, offset_cal on every
//            bit (6 SAR steps of 7 + 16 words); a trim range error fails;
//   PATTERN  sideband CmdPrbs (PRBS7 on all bits);
//   DESKEW   the codes of both lines of every bit step together through the span, one code a
//            step of PipeWords + CountWords words: the next step's code is set one word before
//            the step ends (it reaches the bit through its retiming, bit_ctl_cdc, while the last
//            words are counted), PipeWords words ignored, CountWords words counted; then the
//            choice of every bit (deskew_engine); no choice on some bit fails; the codes move to
//            the chosen ones, the elastic buffers restart (their write clocks have moved);
//   ALIGN    marker capture armed, sideband CmdFrames, each bit's first marker found, slips and
//            whole-word delays applied (word_align);
//   CHECK    CheckWords aligned words: every marker slot holds the marker on every bit, the
//            PRBS7 words are free of errors and all 16 bits carry the same word; then rx_ready;
//   END      sideband CmdEnd; in the next marker slot all 16 bits must show 16'h00ff; the word
//            after it is the first mission word and data-valid rises with it.
//   A sideband answer counts only when it names the command sent (a late answer to an earlier
//   command is ignored). Every phase has a time-out (words, from the registers). A failure (time-out, range error,
//   no window, spread, check or end-marker error) retries once from the start of the request
//   (CAL for a training, PATTERN for a re-centre); a second failure stops with train_error_o.
//   A re-centre request (only in DONE) sweeps 2 * span + 1 codes around each line's code.
//   train_words_o: words (16-bit, 125 MHz) from the start of the request to data-valid.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); requests (start_i, recentre_i),
//   settings (timeout_i per phase CAL..END, span_i); the sideband (sb_*, sb_ack_cmd_i the
//   command an answer names); the word strobe wstb_o; controls and status of the 16 rx_bits,
//   of deskew_engine and of word_align; the status outputs.
// Topology: the state register, a word-phase flop, word counters (wait, phase time-out, step and
//   targeted step, word within step, check words, training words), retry and result registers.

`timescale 1ns / 1ps

module train_seq
  import ashwire_pkg::*;
#(
  parameter int unsigned SettleWords = 8,   // words after a sideband answer: lane and RX pipeline
  parameter int unsigned FillWords   = 4,   // words after an elastic-buffer restart (window fill)
  parameter int unsigned PipeWords   = 4,   // words ignored after each code step
  parameter int unsigned CountWords  = 8,   // words counted at each code
  parameter int unsigned CheckWords  = 16,  // aligned words checked: two frames
  parameter int unsigned AlignFill   = 8    // words for the word delays to fill after alignment
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic             recentre_i,
  input  logic [5:0][11:0] timeout_i,     // [phase - 1], CAL..END, words
  input  logic [5:0]       span_i,
  output logic             sb_send_o,
  output logic [1:0]       sb_cmd_o,
  input  logic             sb_busy_i,
  input  logic             sb_ack_i,
  input  logic [1:0]       sb_ack_cmd_i,   // the command that sb_ack_i answers
  output logic             wstb_o,
  output logic             eb_restart_o,
  input  logic [15:0]      eb_valid_i,
  output logic             cal_start_o,
  input  logic [15:0]      cal_busy_i,
  input  logic [15:0]      cal_done_i,
  input  logic [15:0]      cal_range_i,
  output logic             sw_start_o,
  output logic             sw_recentre_o,
  output logic             sw_active_o,
  output logic [6:0]       sw_step_o,
  output logic [6:0]       sw_rep_step_o,
  output logic             sw_count_o,
  output logic             sw_step_end_o,
  output logic             sw_finish_o,
  input  logic [15:0]      at_target_i,
  input  logic             desk_busy_i,    // deskew_engine: a turn of its ring is under way
  input  logic [15:0]      desk_done_i,
  input  logic [15:0]      desk_fail_i,
  output logic             al_clear_o,
  output logic             al_capture_o,
  output logic             al_apply_o,
  input  logic             al_all_found_i,
  input  logic             al_spread_i,
  output logic             chk_clear_o,
  output logic             chk_en_o,
  output logic [2:0]       fpos_o,
  output logic             cnt_clear_o,
  input  logic             wvalid_i,       // aligned words valid (common)
  input  logic [15:0]      is_marker_i,
  input  logic [15:0]      is_end_i,
  input  logic [15:0]      mk_err_i,
  input  logic [15:0]      chk_err_i,
  input  logic             words_equal_i,
  output logic             busy_o,
  output logic             rx_ready_o,
  output logic             data_valid_o,
  output logic             train_error_o,
  output logic [2:0]       phase_o,
  output logic [2:0]       fail_phase_o,
  output logic [2:0]       reason_o,
  output logic [1:0]       retries_o,
  output logic [15:0]      train_words_o,
  output logic [15:0]      fail_bits_o
);

  typedef enum logic [4:0] {
    StOff       = 5'd0,
    StCalCmd    = 5'd1,
    StCalAck    = 5'd2,
    StCalSettle = 5'd3,
    StCalEb     = 5'd4,
    StCalRun    = 5'd5,
    StPatCmd    = 5'd6,
    StPatAck    = 5'd7,
    StPatSettle = 5'd8,
    StDskRamp   = 5'd9,
    StDskStep   = 5'd10,
    StDskLast   = 5'd11,
    StDskSearch = 5'd12,
    StDskApply  = 5'd13,
    StDskEb     = 5'd14,
    StAlnCmd    = 5'd15,
    StAlnWait   = 5'd16,
    StAlnFill   = 5'd17,
    StChkSync   = 5'd18,
    StChkRun    = 5'd19,
    StChkEval   = 5'd20,
    StEndCmd    = 5'd21,
    StEndWait   = 5'd22,
    StDone      = 5'd23,
    StError     = 5'd24
  } state_e;

  function automatic logic [2:0] phase_of(input state_e s);
    unique case (s)
      StCalCmd, StCalAck, StCalSettle, StCalEb, StCalRun:                       return PhCal;
      StPatCmd, StPatAck, StPatSettle:                                          return PhPattern;
      StDskRamp, StDskStep, StDskLast, StDskSearch, StDskApply, StDskEb:        return PhDeskew;
      StAlnCmd, StAlnWait, StAlnFill:                                           return PhAlign;
      StChkSync, StChkRun, StChkEval:                                           return PhCheck;
      StEndCmd, StEndWait:                                                      return PhEnd;
      StDone:                                                                   return PhDone;
      default:                                                                  return PhOff;
    endcase
  endfunction

  state_e      st_q, st_d;
  logic        wstb_q;
  logic [7:0]  wait_q, wait_d;       // words in the current wait
  logic [11:0] tmo_q, tmo_d;         // words in the current phase
  logic [6:0]  step_q, step_d;       // the step whose words are counted
  logic [6:0]  cstep_q, cstep_d;     // the step whose code is the target (one word ahead)
  logic [6:0]  rep_q, rep_d;         // the step whose counts are reported
  logic [3:0]  wc_q, wc_d;           // word within a step
  logic        pend_end_q, pend_end_d;
  logic [7:0]  nsteps_m1_q, nsteps_m1_d;
  logic [15:0] done_seen_q, done_seen_d;
  logic [4:0]  nchk_q, nchk_d;
  logic        mismatch_q, mismatch_d;
  logic [2:0]  fpos_q, fpos_d;
  logic        recentre_q, recentre_d;
  logic [1:0]  retries_q, retries_d;
  logic        ready_q, ready_d;
  logic        dv_q, dv_d;
  logic        err_q, err_d;
  logic [2:0]  fphase_q, fphase_d;
  logic [2:0]  reason_q, reason_d;
  logic [15:0] fbits_q, fbits_d;
  logic        counting_q, counting_d;
  logic [15:0] twords_q, twords_d;
  logic [15:0] tresult_q, tresult_d;

  logic        word_a;               // the first clock of a word period (strobe)
  logic        word_b;               // the second clock of a word period
  logic [2:0]  phase;
  logic [11:0] tmo_limit;

  assign word_a    = wstb_q;
  assign word_b    = !wstb_q;
  assign phase     = phase_of(st_q);
  assign tmo_limit = (phase >= PhCal && phase <= PhEnd) ? timeout_i[phase - 3'd1] : 12'hfff;

  always_comb begin
    st_d        = st_q;
    wait_d      = wait_q;
    tmo_d       = tmo_q;
    step_d      = step_q;
    cstep_d     = cstep_q;
    rep_d       = rep_q;
    wc_d        = wc_q;
    pend_end_d  = 1'b0;
    nsteps_m1_d = nsteps_m1_q;
    done_seen_d = done_seen_q | desk_done_i;
    nchk_d      = nchk_q;
    mismatch_d  = mismatch_q;
    fpos_d      = fpos_q;
    recentre_d  = recentre_q;
    retries_d   = retries_q;
    ready_d     = ready_q;
    dv_d        = dv_q;
    err_d       = err_q;
    fphase_d    = fphase_q;
    reason_d    = reason_q;
    fbits_d     = fbits_q;
    counting_d  = counting_q;
    twords_d    = twords_q;
    tresult_d   = tresult_q;

    sb_send_o     = 1'b0;
    sb_cmd_o      = CmdIdle;
    eb_restart_o  = 1'b0;
    cal_start_o   = 1'b0;
    sw_start_o    = 1'b0;
    sw_finish_o   = 1'b0;
    al_clear_o    = 1'b0;
    al_apply_o    = 1'b0;
    chk_clear_o   = 1'b0;
    cnt_clear_o   = 1'b0;

    if (word_a) begin
      if (wait_q != '1) wait_d = wait_q + 8'd1;
      if (tmo_q != '1) tmo_d = tmo_q + 12'd1;
      if (counting_q && twords_q != '1) twords_d = twords_q + 16'd1;
    end
    // the frame position of the aligned words runs on from the check's first marker
    if (wvalid_i) fpos_d = fpos_q + 3'd1;

    unique case (st_q)
      StOff, StError: ;
      StCalCmd: begin
        al_clear_o = 1'b1;   // slip 0: offset_cal takes slicer_e's decisions from the even bits
        if (!sb_busy_i) begin
          sb_send_o = 1'b1;
          sb_cmd_o  = CmdIdle;
          st_d      = StCalAck;
        end
      end
      StCalAck: begin
        if (sb_ack_i && sb_ack_cmd_i == CmdIdle) begin
          st_d   = StCalSettle;
          wait_d = '0;
        end
      end
      StCalSettle: begin
        if (wait_q == 8'(SettleWords)) begin
          eb_restart_o = 1'b1;
          st_d         = StCalEb;
          wait_d       = '0;
        end
      end
      StCalEb: begin
        if (!(&eb_valid_i)) begin
          wait_d = '0;
        end else if (wait_q == 8'(FillWords)) begin
          cal_start_o = 1'b1;
          st_d        = StCalRun;
        end
      end
      StCalRun: begin
        if ((&cal_done_i) && !(|cal_busy_i)) begin
          if (|cal_range_i) begin
            fbits_d = cal_range_i;
            reason_d = RsRange;
            st_d = StError;   // resolved as retry or error below
          end else begin
            st_d = StPatCmd;
          end
        end
      end
      StPatCmd: begin
        if (!sb_busy_i) begin
          sb_send_o = 1'b1;
          sb_cmd_o  = CmdPrbs;
          st_d      = StPatAck;
        end
      end
      StPatAck: begin
        if (sb_ack_i && sb_ack_cmd_i == CmdPrbs) begin
          st_d   = StPatSettle;
          wait_d = '0;
        end
      end
      StPatSettle: begin
        if (wait_q == 8'(SettleWords)) begin
          sw_start_o  = 1'b1;
          st_d        = StDskRamp;
          wait_d      = '0;
          step_d      = '0;
          cstep_d     = '0;
          wc_d        = '0;
          nsteps_m1_d = recentre_q ? {1'b0, span_i, 1'b0} : 8'd127;
        end
      end
      StDskRamp: begin
        if (wait_q != '0 && !desk_busy_i && (&at_target_i) && word_b) begin
          st_d = StDskStep;
          wc_d = '0;
        end
      end
      StDskStep: begin
        // the next step's code is set one word before the step ends (first clock of word 10:
        // it leaves the RX side at the start of word 11), so that it reaches the bit through
        // its retiming (bit_ctl_cdc) and the pipeline while this step's last words are counted;
        // the first counted word of the next step comes 5 words after it left (logic description)
        if (word_a && wc_q == 4'(PipeWords + CountWords - 2) && {1'b0, step_q} != nsteps_m1_q) begin
          cstep_d = step_q + 7'd1;
        end
        if (word_b) begin
          if (wc_q == 4'(PipeWords + CountWords - 1)) begin
            wc_d       = '0;
            pend_end_d = 1'b1;
            rep_d      = step_q;
            if ({1'b0, step_q} == nsteps_m1_q) begin
              st_d = StDskLast;
            end else begin
              step_d = step_q + 7'd1;
            end
          end else begin
            wc_d = wc_q + 4'd1;
          end
        end
      end
      StDskLast: begin
        // the last step's counts go out (sw_step_end) on the first clock, then finish
        if (!pend_end_q) begin
          sw_finish_o = 1'b1;
          done_seen_d = '0;
          st_d        = StDskSearch;
        end
      end
      StDskSearch: begin
        if (&done_seen_q) begin
          if (|desk_fail_i) begin
            fbits_d  = desk_fail_i;
            reason_d = RsNoWindow;
            st_d     = StError;
          end else begin
            st_d   = StDskApply;
            wait_d = '0;
          end
        end
      end
      StDskApply: begin
        // the codes walk to the chosen ones; the wait restarts until every code has arrived
        if (!(&at_target_i)) begin
          wait_d = '0;
        end else if (wait_q == 8'(PipeWords)) begin
          eb_restart_o = 1'b1;
          st_d         = StDskEb;
        end
      end
      StDskEb: begin
        if (!(&eb_valid_i)) begin
          wait_d = '0;
        end else if (wait_q == 8'(FillWords)) begin
          al_clear_o = 1'b1;
          st_d       = StAlnCmd;
        end
      end
      StAlnCmd: begin
        if (!sb_busy_i) begin
          sb_send_o = 1'b1;
          sb_cmd_o  = CmdFrames;
          st_d      = StAlnWait;
        end
      end
      StAlnWait: begin
        if (al_all_found_i) begin
          al_apply_o = 1'b1;
          st_d       = StAlnFill;
          wait_d     = '0;
        end
      end
      StAlnFill: begin
        if (al_spread_i) begin
          reason_d = RsSpread;
          st_d     = StError;
        end else if (wait_q == 8'(AlignFill)) begin
          chk_clear_o = 1'b1;
          st_d        = StChkSync;
        end
      end
      StChkSync: begin
        if (wvalid_i && is_marker_i[0]) begin
          fpos_d     = 3'd1;
          nchk_d     = '0;
          mismatch_d = 1'b0;
          st_d       = StChkRun;
        end
      end
      StChkRun: begin
        if (wvalid_i) begin
          if (!words_equal_i) mismatch_d = 1'b1;
          nchk_d = nchk_q + 5'd1;
          if (nchk_q == 5'(CheckWords - 1)) st_d = StChkEval;
        end
      end
      StChkEval: begin
        if ((|mk_err_i) || (|chk_err_i) || mismatch_q) begin
          fbits_d  = mk_err_i | chk_err_i;
          reason_d = RsCheck;
          st_d     = StError;
        end else begin
          ready_d = 1'b1;
          st_d    = StEndCmd;
        end
      end
      StEndCmd: begin
        if (!sb_busy_i) begin
          sb_send_o = 1'b1;
          sb_cmd_o  = CmdEnd;
          st_d      = StEndWait;
        end
      end
      StEndWait: begin
        if (wvalid_i && fpos_q == 3'd0) begin
          if (&is_end_i) begin
            dv_d       = 1'b1;
            counting_d = 1'b0;
            tresult_d  = twords_q;
            st_d       = StDone;
          end else if (!(&is_marker_i)) begin
            fbits_d  = ~is_end_i;
            reason_d = RsEnd;
            st_d     = StError;
          end
        end
      end
      StDone: ;
      default: st_d = StError;
    endcase

    // time-out of the phase
    if (phase >= PhCal && phase <= PhEnd && st_d != StError && tmo_q >= tmo_limit) begin
      reason_d = RsTimeout;
      fbits_d  = '0;
      st_d     = StError;
    end

    // a failure found above: one retry, then the error flag
    if (st_d == StError && st_q != StError) begin
      fphase_d = phase;
      ready_d  = 1'b0;
      if (retries_q == 2'd0) begin
        retries_d = 2'd1;
        st_d      = recentre_q ? StPatCmd : StCalCmd;
        tmo_d     = '0;
      end else begin
        err_d      = 1'b1;
        counting_d = 1'b0;
      end
    end

    // requests
    if (start_i) begin
      st_d       = StCalCmd;
      recentre_d = 1'b0;
      retries_d  = '0;
      ready_d    = 1'b0;
      dv_d       = 1'b0;
      err_d      = 1'b0;
      reason_d   = RsNone;
      fphase_d   = PhOff;
      fbits_d    = '0;
      counting_d = 1'b1;
      twords_d   = '0;
      cnt_clear_o = 1'b1;
    end else if (recentre_i && st_q == StDone) begin
      st_d       = StPatCmd;
      recentre_d = 1'b1;
      retries_d  = '0;
      ready_d    = 1'b0;
      dv_d       = 1'b0;
      reason_d   = RsNone;
      fphase_d   = PhOff;
      fbits_d    = '0;
      counting_d = 1'b1;
      twords_d   = '0;
    end

    if (phase_of(st_d) != phase || start_i) tmo_d = '0;
    if (st_d != st_q) wait_d = '0;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q        <= StOff;
      wstb_q      <= 1'b0;
      wait_q      <= '0;
      tmo_q       <= '0;
      step_q      <= '0;
      cstep_q     <= '0;
      rep_q       <= '0;
      wc_q        <= '0;
      pend_end_q  <= 1'b0;
      nsteps_m1_q <= 8'd127;
      done_seen_q <= '0;
      nchk_q      <= '0;
      mismatch_q  <= 1'b0;
      fpos_q      <= '0;
      recentre_q  <= 1'b0;
      retries_q   <= '0;
      ready_q     <= 1'b0;
      dv_q        <= 1'b0;
      err_q       <= 1'b0;
      fphase_q    <= PhOff;
      reason_q    <= RsNone;
      fbits_q     <= '0;
      counting_q  <= 1'b0;
      twords_q    <= '0;
      tresult_q   <= '0;
    end else begin
      st_q        <= st_d;
      wstb_q      <= ~wstb_q;
      wait_q      <= wait_d;
      tmo_q       <= tmo_d;
      step_q      <= step_d;
      cstep_q     <= cstep_d;
      rep_q       <= rep_d;
      wc_q        <= wc_d;
      pend_end_q  <= pend_end_d;
      nsteps_m1_q <= nsteps_m1_d;
      done_seen_q <= done_seen_d;
      nchk_q      <= nchk_d;
      mismatch_q  <= mismatch_d;
      fpos_q      <= fpos_d;
      recentre_q  <= recentre_d;
      retries_q   <= retries_d;
      ready_q     <= ready_d;
      dv_q        <= dv_d;
      err_q       <= err_d;
      fphase_q    <= fphase_d;
      reason_q    <= reason_d;
      fbits_q     <= fbits_d;
      counting_q  <= counting_d;
      twords_q    <= twords_d;
      tresult_q   <= tresult_d;
    end
  end

  assign wstb_o        = wstb_q;
  assign sw_recentre_o = recentre_q;
  assign sw_active_o   = (st_q == StDskRamp) || (st_q == StDskStep) || (st_q == StDskLast) ||
                         (st_q == StDskSearch);
  assign sw_step_o     = cstep_q;
  assign sw_rep_step_o = rep_q;
  assign sw_count_o    = (st_q == StDskStep) && (wc_q >= 4'(PipeWords));
  assign sw_step_end_o = pend_end_q;
  assign al_capture_o  = (st_q == StAlnCmd) || (st_q == StAlnWait);
  assign chk_en_o      = (st_q == StChkRun);
  assign fpos_o        = fpos_q;
  assign busy_o        = !(st_q == StOff || st_q == StDone || st_q == StError);
  assign rx_ready_o    = ready_q;
  assign data_valid_o  = dv_q;
  assign train_error_o = err_q;
  assign phase_o       = (st_q == StError) ? fphase_q : phase;
  assign fail_phase_o  = fphase_q;
  assign reason_o      = reason_q;
  assign retries_o     = retries_q;
  assign train_words_o = tresult_q;
  assign fail_bits_o   = fbits_q;

endmodule
