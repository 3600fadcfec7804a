// window_track: one step of the window search on one deskew line's error map (combinational).
//
// Function: the line's state st_i (line_st_t) and one swept code (step_i with code_i, a code
//   relative to the swept span's first code, and err_i: the line's error count at that code; the
//   code passes when it is 0), or the end of the sweep (finish_i), give the next state st_o. Codes
//   arrive in rising order. A complete window is a run of passing codes at least min_width_i codes
//   long with a failing code on each side inside the swept span 0..hi_i (a run that starts at code
//   0 or is still open at hi_i is incomplete). A failing code always ends a run, so a gap of one
//   failing code between two eyes is never stepped over (the training rules, rule 2); a passing run
//   shorter than min_width_i (a ragged eye edge) counts as failing codes. A window is described by
//   its doubled centre c2 = a + b (a, b its first and last passing codes) and the doubled middles
//   of the failing regions before and after it, mlo2 and mhi2: the eye's neighbour boundaries, half
//   a UI from its centre on either side, which the pair rule uses (deskew_engine). mlo2 = (last
//   code of the last qualifying run before it) + a, or a - 1 when none; mhi2 = b + (first code of
//   the next qualifying run), or b + 1 + hi when none (where a failing region is cut by the end of
//   the span its middle is taken at the cut region's middle, nearer the window than the true one,
//   so the rule is only made stricter). A complete window waits (pend) until the next run reaches
//   min_width_i codes, or the sweep ends: then its mhi2 is known and it becomes the line's latest
//   finished window (fv, fc2, fmlo2, fmhi2) and fin_o is high. Nothing else is kept: windows are
//   judged as they finish. A window's code is its centre; a window of an even number of codes has
//   two middle codes, and the error counts of the failing codes just outside it choose one (the
//   upper when the code after it had fewer errors than the code before it: win_code in
//   ashwire_pkg); the count of the latest failing code is kept for that (ecnt), and the choice goes
//   with the window (pup, fup). Re-centre: the complete window holding trel_i (the trained code,
//   relative) is kept (hv, hc, its code); windows are disjoint, so there is at most one. clear_i:
//   the state at the start of a sweep.
// Ports: st_i, clear_i, step_i, code_i, err_i, finish_i, min_width_i, hi_i, trel_i; st_o, fin_o.
// Topology: run-length compare, three adders (centre, lower and upper middle), the edge-count
//   compare and the code's increment, the re-centre compare; no flops (the state is kept by
//   deskew_engine).

`timescale 1ns / 1ps

module window_track
  import ashwire_pkg::*;
(
  input  line_st_t   st_i,
  input  logic       clear_i,
  input  logic       step_i,
  input  logic [6:0] code_i,
  input  logic [SweepErrW-1:0] err_i,
  input  logic       finish_i,
  input  logic [6:0] min_width_i,
  input  logic [6:0] hi_i,
  input  logic [6:0] trel_i,
  output line_st_t   st_o,
  output logic       fin_o
);

  logic       pass;        // no error at code_i
  logic [6:0] start;       // first code of the run that holds code_i
  logic [7:0] len;         // its length up to code_i
  logic       newly_qual;  // it reaches min_width codes at code_i
  logic [6:0] b;           // last code of a run that a failing code_i closes
  logic [7:0] c2, mlo2;    // the window [run_a, b]
  logic [7:0] mhi2;        // the pending window's upper middle
  logic       up;          // the window [run_a, b]: its upper edge is the more open one

  assign pass       = (err_i == '0);
  assign start      = st_i.in_run ? st_i.run_a : code_i;
  assign len        = {1'b0, code_i} - {1'b0, start} + 8'd1;
  assign newly_qual = pass && !(st_i.in_run && st_i.qual) && (len >= {1'b0, min_width_i});
  assign b          = code_i - 7'd1;
  assign c2         = {1'b0, st_i.run_a} + {1'b0, b};
  assign mlo2       = st_i.have_last ? ({1'b0, st_i.last_end} + {1'b0, st_i.run_a})
                                     : ({1'b0, st_i.run_a} - 8'd1);
  assign mhi2       = {1'b0, st_i.pb} + (finish_i ? ({1'b0, hi_i} + 8'd1) : {1'b0, start});
  assign up         = err_i < st_i.ecnt;   // code_i closes the run; ecnt: the code before run_a

  always_comb begin
    st_o  = st_i;
    fin_o = 1'b0;
    if (clear_i) begin
      st_o.in_run    = 1'b0;
      st_o.qual      = 1'b0;
      st_o.ecnt      = '0;
      st_o.have_last = 1'b0;
      st_o.pend      = 1'b0;
      st_o.fv        = 1'b0;
      st_o.hv        = 1'b0;
    end else if (step_i) begin
      if (pass) begin
        st_o.in_run = 1'b1;
        st_o.run_a  = start;
        if (newly_qual) begin
          st_o.qual = 1'b1;
          // a qualifying run starts: the pending window's following region ends before it
          if (st_i.pend) begin
            st_o.fv    = 1'b1;
            st_o.fc2   = st_i.pc2;
            st_o.fup   = st_i.pup;
            st_o.fmlo2 = st_i.pmlo2;
            st_o.fmhi2 = mhi2;
            st_o.pend  = 1'b0;
            fin_o      = 1'b1;
          end
        end
      end else begin
        st_o.ecnt = err_i;   // this failing code's count (up compares it with st_i.ecnt)
        if (st_i.in_run) begin
          st_o.in_run = 1'b0;
          st_o.qual   = 1'b0;
          if (st_i.qual) begin
            // a qualifying run [run_a, b] ends; complete unless it started at the span's first code
            if (st_i.run_a != 7'd0) begin
              st_o.pend  = 1'b1;
              st_o.pb    = b;
              st_o.pc2   = c2;
              st_o.pup   = up;
              st_o.pmlo2 = mlo2;
              if (st_i.run_a <= trel_i && trel_i <= b) begin
                st_o.hv = 1'b1;
                st_o.hc = win_code(c2, up);
              end
            end
            st_o.have_last = 1'b1;
            st_o.last_end  = b;
          end
        end
      end
    end else if (finish_i) begin
      if (st_i.pend) begin
        st_o.fv    = 1'b1;
        st_o.fc2   = st_i.pc2;
        st_o.fup   = st_i.pup;
        st_o.fmlo2 = st_i.pmlo2;
        st_o.fmhi2 = mhi2;
        fin_o      = 1'b1;
      end
      st_o.in_run = 1'b0;
      st_o.qual   = 1'b0;
      st_o.pend   = 1'b0;
    end
  end

endmodule
