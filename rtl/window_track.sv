// window_track: finds the complete windows in one deskew line's error map, code by code.
//
// Function: fed one code at a time in rising order (step_i with code_i and pass_i: no error at
//   that code), it records up to MaxWin complete windows: runs of passing codes at least
//   min_width_i codes long with a failing code on each side inside the swept span lo_i..hi_i
//   (a run touching lo_i or hi_i is incomplete). A failing code always ends a run, so a gap of
//   one failing code between two eyes is never stepped over (the training rules, rule 2); a passing
//   run shorter than min_width_i (a ragged eye edge) counts as failing codes. For each window it
//   keeps a, b (first and last passing code) and the doubled middles of the failing regions
//   before and after it, mid_lo2 and mid_hi2: the eye's neighbours' boundaries, half a UI from
//   its centre on either side, which the pair rule uses (deskew_ctl). Where a failing region is
//   cut by the end of the span its middle is taken at the cut region's middle, which lies nearer
//   the window than the true one (so the rule is only made stricter).
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); start_i (clear; span lo_i..hi_i;
//   min_width_i); step_i, code_i, pass_i (one swept code); finish_i (after the last code);
//   win_valid_o, win_a_o, win_b_o, win_mid_lo2_o, win_mid_hi2_o (MaxWin entries, earliest
//   first).
// Topology: run tracker (in-run flag, run start, end of the last qualifying run) and MaxWin
//   window registers with a pending index for the window whose following region is still open.

`timescale 1ns / 1ps

module window_track #(
  parameter int unsigned MaxWin = 4  // windows kept a line (128 codes hold at most 3 at a 31-code UI)
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,
  input  logic [6:0]             lo_i,
  input  logic [6:0]             hi_i,
  input  logic [6:0]             min_width_i,
  input  logic                   step_i,
  input  logic [6:0]             code_i,
  input  logic                   pass_i,
  input  logic                   finish_i,
  output logic [MaxWin-1:0]      win_valid_o,
  output logic [MaxWin-1:0][6:0] win_a_o,
  output logic [MaxWin-1:0][6:0] win_b_o,
  output logic [MaxWin-1:0][8:0] win_mid_lo2_o,
  output logic [MaxWin-1:0][8:0] win_mid_hi2_o
);

  localparam int unsigned IdxW = $clog2(MaxWin);

  logic                   in_run_q, in_run_d;
  logic [6:0]             run_a_q, run_a_d;
  logic                   have_last_q, have_last_d;  // a qualifying run has ended
  logic [6:0]             last_end_q, last_end_d;
  logic [IdxW:0]          nwin_q, nwin_d;
  logic                   pend_q, pend_d;            // window nwin-1 waits for its next run
  logic [MaxWin-1:0]      valid_q, valid_d;
  logic [MaxWin-1:0][6:0] a_q, a_d, b_q, b_d;
  logic [MaxWin-1:0][8:0] mlo_q, mlo_d, mhi_q, mhi_d;
  logic [6:0]             lo_q, hi_q;

  // length of the run that ends just before code_i (or includes hi at finish)
  logic [7:0] len_end, len_fin;
  assign len_end = {1'b0, code_i} - {1'b0, run_a_q};
  assign len_fin = {1'b0, hi_q} - {1'b0, run_a_q} + 8'd1;

  logic [IdxW-1:0] pidx;
  assign pidx = IdxW'(nwin_q - (IdxW+1)'(1));

  always_comb begin
    in_run_d    = in_run_q;
    run_a_d     = run_a_q;
    have_last_d = have_last_q;
    last_end_d  = last_end_q;
    nwin_d      = nwin_q;
    pend_d      = pend_q;
    valid_d     = valid_q;
    a_d         = a_q;
    b_d         = b_q;
    mlo_d       = mlo_q;
    mhi_d       = mhi_q;

    if (start_i) begin
      in_run_d    = 1'b0;
      have_last_d = 1'b0;
      nwin_d      = '0;
      pend_d      = 1'b0;
      valid_d     = '0;
    end else if (step_i) begin
      if (pass_i) begin
        if (!in_run_q) begin
          in_run_d = 1'b1;
          run_a_d  = code_i;
        end
      end else if (in_run_q) begin
        in_run_d = 1'b0;
        if (len_end >= {1'b0, min_width_i}) begin
          // a qualifying run [run_a, code-1]: it closes the pending window's following region
          if (pend_q) begin
            mhi_d[pidx] = {2'b00, b_q[pidx]} + {2'b00, run_a_q};
            pend_d      = 1'b0;
          end
          // complete if it did not start at the span's first code
          if (run_a_q != lo_q && nwin_q < (IdxW+1)'(MaxWin)) begin
            valid_d[nwin_q[IdxW-1:0]] = 1'b1;
            a_d[nwin_q[IdxW-1:0]]     = run_a_q;
            b_d[nwin_q[IdxW-1:0]]     = code_i - 7'd1;
            mlo_d[nwin_q[IdxW-1:0]]   = have_last_q ? ({2'b00, last_end_q} + {2'b00, run_a_q})
                                                    : ({2'b00, lo_q} + {2'b00, run_a_q} - 9'd1);
            mhi_d[nwin_q[IdxW-1:0]]   = {2'b00, code_i} + {2'b00, hi_q};  // (b+1) + hi until a run follows
            nwin_d                    = nwin_q + (IdxW+1)'(1);
            pend_d                    = 1'b1;
          end
          have_last_d = 1'b1;
          last_end_d  = code_i - 7'd1;
        end
      end
    end else if (finish_i) begin
      // a run still open at hi: incomplete, but it bounds the pending window's region
      if (in_run_q && len_fin >= {1'b0, min_width_i} && pend_q) begin
        mhi_d[pidx] = {2'b00, b_q[pidx]} + {2'b00, run_a_q};
      end
      in_run_d = 1'b0;
      pend_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      in_run_q    <= 1'b0;
      run_a_q     <= '0;
      have_last_q <= 1'b0;
      last_end_q  <= '0;
      nwin_q      <= '0;
      pend_q      <= 1'b0;
      valid_q     <= '0;
      a_q         <= '0;
      b_q         <= '0;
      mlo_q       <= '0;
      mhi_q       <= '0;
      lo_q        <= '0;
      hi_q        <= 7'd127;
    end else begin
      in_run_q    <= in_run_d;
      run_a_q     <= run_a_d;
      have_last_q <= have_last_d;
      last_end_q  <= last_end_d;
      nwin_q      <= nwin_d;
      pend_q      <= pend_d;
      valid_q     <= valid_d;
      a_q         <= a_d;
      b_q         <= b_d;
      mlo_q       <= mlo_d;
      mhi_q       <= mhi_d;
      if (start_i) begin
        lo_q <= lo_i;
        hi_q <= hi_i;
      end
    end
  end

  assign win_valid_o   = valid_q;
  assign win_a_o       = a_q;
  assign win_b_o       = b_q;
  assign win_mid_lo2_o = mlo_q;
  assign win_mid_hi2_o = mhi_q;

endmodule
