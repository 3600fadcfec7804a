// deskew_engine: the deskew choice of all 16 RX bits, one shared engine visiting the bits in turn.
//
// Function: each bit's deskew_ctl gives, at each step end of a sweep (sequenced by train_seq for
//   all 16 bits at once), the error count of each of its two lines at the step's code (a code
//   passes a line with no error). The engine keeps every bit's window search (two line_st_t and
//   its best pair so far) in a ring of 16 slots and, once a step (steps are 24 clocks apart),
//   turns the ring once: on each of 16 clocks the slot in front is one bit's, it goes through the
//   engine (two window_track and the pair judgement) and comes back at the ring's tail. The same
//   turn serves the start of a sweep (each bit's swept span and a cleared state) and its end (the
//   last windows, the choice, the trained codes).
//   - swept span: full training: every one of the 128 codes (no coarse pass, the training
//     rules, rule 2); re-centre: 2 * span + 1 codes around each line's trained code, moved to
//     stay inside 0..127. Codes inside the engine are relative to the span's first code (lo).
//   - full training: a pair of complete windows, one a line, whose centres differ by less than
//     half a UI (rule 1): the o window's centre lies between the middles of the failing regions
//     on either side of the e window, and the e window's centre between those of the o window
//     (each middle is half a UI from the window's centre, measured on the line's own map; the two
//     lines of a bit are one cell's matched lines, so codes compare as delays). A pair is judged
//     when its later window finishes, against the other line's latest finished window: when both
//     lines finish one on the same step, the new e window is judged against the o line's previous
//     and new windows. Of the pairs that pass, the earliest (the smallest sum of the two centres,
//     the first found on a tie) is kept. Each line's code is its window's code: its centre, or,
//     for a window of an even number of codes, the middle code towards the edge whose outer
//     failing code had fewer errors (window_track, win_code).
//   - re-centre: each line's complete window that holds its trained code; its code.
//   No such pair or window: the bit's fail bit, and its trained codes stay as they were (never a
//   guess).
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); sw_start_i, recentre_i, span_i,
//   min_width_i, sw_rep_step_i, sw_step_end_i, sw_finish_i (from train_seq); err_e_i, err_o_i (per
//   bit: the line's error count in the counted words of the step, valid with sw_step_end_i);
//   lo_e_o, lo_o_o (per bit, the swept span's first code), trained_e_o, trained_o_o (per bit);
//   busy_o (a turn is under way or due); done_o (pulse: the choice is made), fail_o (per bit, valid
//   with done_o, until the next sweep).
// Topology: the ring (16 slots of 186 flops), a turn counter with the pending turns, the step's
//   error counts, two window_track, two pair checks, the span and result arithmetic; per bit the lo
//   and trained registers and the fail bit.

`timescale 1ns / 1ps

module deskew_engine
  import ashwire_pkg::*;
(
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             sw_start_i,
  input  logic             recentre_i,
  input  logic [5:0]       span_i,
  input  logic [6:0]       min_width_i,
  input  logic [6:0]       sw_rep_step_i,
  input  logic             sw_step_end_i,
  input  logic             sw_finish_i,
  input  logic [15:0][SweepErrW-1:0] err_e_i,
  input  logic [15:0][SweepErrW-1:0] err_o_i,
  output logic [15:0][6:0] lo_e_o,
  output logic [15:0][6:0] lo_o_o,
  output logic [15:0][6:0] trained_e_o,
  output logic [15:0][6:0] trained_o_o,
  output logic             busy_o,
  output logic             done_o,
  output logic [15:0]      fail_o
);

  typedef struct packed {
    line_st_t   e;
    line_st_t   o;
    logic       bv;          // best pair so far: valid
    logic [8:0] bsum;        //   sum of the doubled centres
    logic [6:0] be;          //   codes (win_code)
    logic [6:0] bo;
  } slot_t;

  typedef enum logic [1:0] {
    TurnStart  = 2'd0,
    TurnStep   = 2'd1,
    TurnFinish = 2'd2
  } turn_e;

  slot_t [15:0]      ring_q;            // ring_q[0] is in front
  logic              turning_q;
  turn_e             kind_q;
  logic [3:0]        k_q;               // the bit in front during a turn
  logic              fin_pend_q;        // the end of the sweep came during a step's turn
  logic              recentre_q;
  logic [6:0]        rep_q;             // the step's code, relative
  logic [15:0][SweepErrW-1:0] err_e_q, err_o_q;   // the step's error counts
  logic [15:0][6:0]  lo_e_q, lo_o_q, tr_e_q, tr_o_q;
  logic [15:0]       fail_q;
  logic              done_q;

  // ---- the bit in front ----
  slot_t      cur, nxt;
  logic [6:0] tr_e, tr_o, lo_e, lo_o;
  logic [6:0] hi;                       // the span's last code, relative
  logic       step, finish;

  assign cur    = ring_q[0];
  assign tr_e   = tr_e_q[k_q];
  assign tr_o   = tr_o_q[k_q];
  assign lo_e   = lo_e_q[k_q];
  assign lo_o   = lo_o_q[k_q];
  assign hi     = recentre_q ? {span_i, 1'b0} : 7'd127;
  assign step   = turning_q && kind_q == TurnStep;
  assign finish = turning_q && kind_q == TurnFinish;

  function automatic logic [6:0] span_lo(input logic [6:0] centre, input logic [5:0] span);
    logic [7:0] top;   // the highest first code that keeps the span inside 0..127
    top = 8'd127 - {1'b0, span, 1'b0};
    if ({1'b0, centre} <= {2'b00, span}) return 7'd0;
    if ({1'b0, centre} - {2'b00, span} > top) return top[6:0];
    return centre - {1'b0, span};
  endfunction

  line_st_t st_e, st_o;
  logic     fin_e, fin_o;

  window_track u_track_e (
    .st_i        (cur.e),
    .clear_i     (turning_q && kind_q == TurnStart),
    .step_i      (step),
    .code_i      (rep_q),
    .err_i       (err_e_q[k_q]),
    .finish_i    (finish),
    .min_width_i (min_width_i),
    .hi_i        (hi),
    .trel_i      (tr_e - lo_e),
    .st_o        (st_e),
    .fin_o       (fin_e)
  );

  window_track u_track_o (
    .st_i        (cur.o),
    .clear_i     (turning_q && kind_q == TurnStart),
    .step_i      (step),
    .code_i      (rep_q),
    .err_i       (err_o_q[k_q]),
    .finish_i    (finish),
    .min_width_i (min_width_i),
    .hi_i        (hi),
    .trel_i      (tr_o - lo_o),
    .st_o        (st_o),
    .fin_o       (fin_o)
  );

  // ---- the pair: (new e, o before), then (e after, o after) ----
  // the latest finished windows of the two lines: each centre between the other's middles
  function automatic logic pair_ok(input logic ev, input logic [7:0] ec2, input logic [7:0] emlo2,
                                   input logic [7:0] emhi2, input logic ov, input logic [7:0] oc2,
                                   input logic [7:0] omlo2, input logic [7:0] omhi2);
    return ev && ov && (emlo2 < oc2) && (oc2 < emhi2) && (omlo2 < ec2) && (ec2 < omhi2);
  endfunction

  logic       ok1, ok2;
  logic [8:0] sum1, sum2;
  assign ok1  = fin_e && pair_ok(st_e.fv, st_e.fc2, st_e.fmlo2, st_e.fmhi2,
                                 cur.o.fv, cur.o.fc2, cur.o.fmlo2, cur.o.fmhi2);
  assign ok2  = fin_o && pair_ok(st_e.fv, st_e.fc2, st_e.fmlo2, st_e.fmhi2,
                                 st_o.fv, st_o.fc2, st_o.fmlo2, st_o.fmhi2);
  assign sum1 = {1'b0, st_e.fc2} + {1'b0, cur.o.fc2};
  assign sum2 = {1'b0, st_e.fc2} + {1'b0, st_o.fc2};

  always_comb begin
    nxt   = cur;
    nxt.e = st_e;
    nxt.o = st_o;
    if (turning_q && kind_q == TurnStart) begin
      nxt.bv = 1'b0;
    end else begin
      if (ok1 && (!nxt.bv || sum1 < nxt.bsum)) begin
        nxt.bv   = 1'b1;
        nxt.bsum = sum1;
        nxt.be   = win_code(st_e.fc2, st_e.fup);
        nxt.bo   = win_code(cur.o.fc2, cur.o.fup);
      end
      if (ok2 && (!nxt.bv || sum2 < nxt.bsum)) begin
        nxt.bv   = 1'b1;
        nxt.bsum = sum2;
        nxt.be   = win_code(st_e.fc2, st_e.fup);
        nxt.bo   = win_code(st_o.fc2, st_o.fup);
      end
    end
  end

  // ---- turns ----
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ring_q     <= '0;
      turning_q  <= 1'b0;
      kind_q     <= TurnStart;
      k_q        <= '0;
      fin_pend_q <= 1'b0;
      recentre_q <= 1'b0;
      rep_q      <= '0;
      err_e_q    <= '0;
      err_o_q    <= '0;
      lo_e_q     <= '0;
      lo_o_q     <= '0;
      tr_e_q     <= '0;
      tr_o_q     <= '0;
      fail_q     <= '0;
      done_q     <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (turning_q) begin
        ring_q <= {nxt, ring_q[15:1]};
        k_q    <= k_q + 4'd1;
        unique case (kind_q)
          TurnStart: begin
            lo_e_q[k_q] <= recentre_q ? span_lo(tr_e, span_i) : 7'd0;
            lo_o_q[k_q] <= recentre_q ? span_lo(tr_o, span_i) : 7'd0;
            fail_q[k_q] <= 1'b0;
          end
          TurnFinish: begin
            // the choice of bit k (its last windows were judged in nxt)
            if (recentre_q) begin
              if (st_e.hv && st_o.hv) begin
                tr_e_q[k_q] <= lo_e + st_e.hc;
                tr_o_q[k_q] <= lo_o + st_o.hc;
              end
              fail_q[k_q] <= !(st_e.hv && st_o.hv);
            end else begin
              if (nxt.bv) begin
                tr_e_q[k_q] <= nxt.be;
                tr_o_q[k_q] <= nxt.bo;
              end
              fail_q[k_q] <= !nxt.bv;
            end
          end
          default: ;
        endcase
        if (k_q == 4'd15) begin
          if (fin_pend_q) begin
            kind_q     <= TurnFinish;     // the step's turn is over: the end of the sweep
            fin_pend_q <= 1'b0;
          end else begin
            turning_q <= 1'b0;
            done_q    <= (kind_q == TurnFinish);
          end
        end
      end
      if (sw_start_i) begin
        turning_q  <= 1'b1;
        kind_q     <= TurnStart;
        k_q        <= '0;
        fin_pend_q <= 1'b0;
        recentre_q <= recentre_i;
      end else if (sw_step_end_i) begin
        turning_q <= 1'b1;
        kind_q    <= TurnStep;
        k_q       <= '0;
        rep_q     <= sw_rep_step_i;
        err_e_q   <= err_e_i;
        err_o_q   <= err_o_i;
      end else if (sw_finish_i) begin
        if (turning_q && !(k_q == 4'd15)) begin
          fin_pend_q <= 1'b1;
        end else begin
          turning_q <= 1'b1;
          kind_q    <= TurnFinish;
          k_q       <= '0;
        end
      end
    end
  end

  assign lo_e_o      = lo_e_q;
  assign lo_o_o      = lo_o_q;
  assign trained_e_o = tr_e_q;
  assign trained_o_o = tr_o_q;
  assign busy_o      = turning_q || fin_pend_q;
  assign done_o      = done_q;
  assign fail_o      = fail_q;

endmodule
