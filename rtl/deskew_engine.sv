// Deskew choice of the 16 RX bits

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
  input  logic [7:0]       ui2_i,
  input  logic [6:0]       sw_rep_step_i,
  input  logic             sw_step_end_i,
  input  logic             sw_finish_i,
  input  logic [15:0][SweepErrW-1:0] err_e_i,
  input  logic [15:0][SweepErrW-1:0] err_o_i,
  input  logic [15:0]      lost_i,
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
    logic       bv;          // best pair of complete windows so far: valid
    logic [8:0] bsum;        //   sum of the doubled centres
    logic [6:0] be;          //   codes (win_code)
    logic [6:0] bo;
    logic       ended;       // the bit's word clock went missing: its search has ended
    logic [6:0] hi;          //   at this code, relative (the last one swept with the clock running)
  } slot_t;

  typedef enum logic [1:0] {
    TurnStart  = 2'd0,
    TurnStep   = 2'd1,
    TurnFinish = 2'd2
  } turn_e;

  // a window for the pair rule, in quarter codes: its centre and the middles of the failing
  // regions on either side
  typedef struct packed {
    logic               v;
    logic signed [11:0] c4;
    logic signed [11:0] lo4;
    logic signed [11:0] hi4;
  } cand_t;

  slot_t [15:0]      ring_q;            // ring_q[0] is in front
  logic              turning_q;
  turn_e             kind_q;
  logic [3:0]        k_q;               // the bit in front during a turn
  logic              fin_pend_q;        // the end of the sweep came during a step's turn
  logic              recentre_q;
  logic [6:0]        rep_q;             // the step's code, relative
  logic [15:0][SweepErrW-1:0] err_e_q, err_o_q;   // the step's error counts
  logic [15:0]       lost_q;            // the step's missing word clocks
  logic [15:0][6:0]  lo_e_q, lo_o_q, tr_e_q, tr_o_q;
  logic [15:0]       fail_q;
  logic              done_q;
  logic [13:0]       usum_q;            // UI measurements of the sweep: sum, half codes
  logic [5:0]        ucnt_q;            //   and their number
  logic              mean_q;            // the mean UI is being divided out
  logic [3:0]        mstep_q;
  logic [7:0]        rem_q, num_q;
  logic [6:0]        quo_q;
  logic              uiv_q;             // a UI for the cut windows: valid
  logic [7:0]        ui2_q;             //   half codes

  // ---- the bit in front ----
  slot_t      cur, nxt;
  logic [6:0] tr_e, tr_o, lo_e, lo_o;
  logic [6:0] hi;                       // the span's last code, relative
  logic       step, finish, start;
  logic       end_now;                  // the bit's clock went missing during this step
  logic       trk_step, trk_finish;
  logic [6:0] trk_hi, bit_hi;

  assign cur        = ring_q[0];
  assign tr_e       = tr_e_q[k_q];
  assign tr_o       = tr_o_q[k_q];
  assign lo_e       = lo_e_q[k_q];
  assign lo_o       = lo_o_q[k_q];
  assign hi         = recentre_q ? {span_i, 1'b0} : 7'd127;
  assign start      = turning_q && kind_q == TurnStart;
  assign step       = turning_q && kind_q == TurnStep;
  assign finish     = turning_q && kind_q == TurnFinish;
  assign end_now    = step && !cur.ended && lost_q[k_q];
  assign trk_step   = step && !cur.ended && !lost_q[k_q];
  assign trk_finish = (finish && !cur.ended) || end_now;
  assign trk_hi     = end_now ? rep_q - 7'd1 : hi;
  assign bit_hi     = cur.ended ? cur.hi : hi;

  function automatic logic [6:0] span_lo(input logic [6:0] centre, input logic [5:0] span);
    logic [7:0] top;   // the highest first code that keeps the span inside 0..127
    top = 8'd127 - {1'b0, span, 1'b0};
    if ({1'b0, centre} <= {2'b00, span}) return 7'd0;
    if ({1'b0, centre} - {2'b00, span} > top) return top[6:0];
    return centre - {1'b0, span};
  endfunction

  line_st_t   st_e, st_o;
  logic       fin_e, fin_o;
  logic       umeas_e, umeas_o;
  logic [7:0] ui2_e, ui2_o;

  window_track u_track_e (
    .st_i        (cur.e),
    .clear_i     (start),
    .step_i      (trk_step),
    .code_i      (rep_q),
    .err_i       (err_e_q[k_q]),
    .finish_i    (trk_finish),
    .min_width_i (min_width_i),
    .hi_i        (trk_hi),
    .trel_i      (tr_e - lo_e),
    .st_o        (st_e),
    .fin_o       (fin_e),
    .umeas_o     (umeas_e),
    .ui2_o       (ui2_e)
  );

  window_track u_track_o (
    .st_i        (cur.o),
    .clear_i     (start),
    .step_i      (trk_step),
    .code_i      (rep_q),
    .err_i       (err_o_q[k_q]),
    .finish_i    (trk_finish),
    .min_width_i (min_width_i),
    .hi_i        (trk_hi),
    .trel_i      (tr_o - lo_o),
    .st_o        (st_o),
    .fin_o       (fin_o),
    .umeas_o     (umeas_o),
    .ui2_o       (ui2_o)
  );

  // ---- the pair of complete windows: (new e, o before), then (e after, o after) ----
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
    if (start) begin
      nxt.bv    = 1'b0;
      nxt.ended = 1'b0;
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
      if (end_now) begin
        nxt.ended = 1'b1;
        nxt.hi    = trk_hi;
      end
    end
  end

  // place the cut windows
  // Windows repeat every UI, so a complete failing region and the UI place the centre of the
  // window cut by code 0 below it and of the window cut by the span's end above it.
  function automatic cand_t cand_complete(input logic fv, input logic [7:0] fc2,
                                          input logic [7:0] fmlo2, input logic [7:0] fmhi2);
    cand_t c;
    c.v   = fv;
    c.c4  = {3'b000, fc2, 1'b0};
    c.lo4 = {3'b000, fmlo2, 1'b0};
    c.hi4 = {3'b000, fmhi2, 1'b0};
    return c;
  endfunction

  function automatic cand_t cand_below(input logic rv, input logic rcut, input logic [7:0] rm2,
                                       input logic uv, input logic [7:0] u2);
    cand_t c;
    c.c4  = {3'b000, rm2, 1'b0} - {4'b0000, u2};
    c.lo4 = c.c4 - {4'b0000, u2};
    c.hi4 = {3'b000, rm2, 1'b0};
    c.v   = uv && rv && rcut && c.c4 >= 0;
    return c;
  endfunction

  function automatic cand_t cand_above(input logic ab, input logic [7:0] rm2, input logic uv,
                                       input logic [7:0] u2, input logic [6:0] last);
    cand_t c;
    c.c4  = {3'b000, rm2, 1'b0} + {4'b0000, u2};
    c.lo4 = {3'b000, rm2, 1'b0};
    c.hi4 = c.c4 + {4'b0000, u2};
    c.v   = uv && ab && c.c4 <= {3'b000, last, 2'b00};
    return c;
  endfunction

  function automatic logic cand_pair(input cand_t ce, input cand_t co);
    return ce.v && co.v && ce.lo4 < co.c4 && co.c4 < ce.hi4 && co.lo4 < ce.c4 && ce.c4 < co.hi4;
  endfunction

  cand_t [2:0] cand_e, cand_o;          // [0] complete, [1] cut below, [2] cut above
  logic [2:0]  up_e, up_o;              // each one's choice between two middle codes
  logic        cut_v;                   // a pair with a cut window: valid
  logic [6:0]  cut_e, cut_o;            //   its codes, relative

  assign cand_e = {cand_above(st_e.ab, st_e.rm2, uiv_q, ui2_q, bit_hi),
                   cand_below(st_e.rv, st_e.rcut, st_e.rm2, uiv_q, ui2_q),
                   cand_complete(st_e.fv, st_e.fc2, st_e.fmlo2, st_e.fmhi2)};
  assign cand_o = {cand_above(st_o.ab, st_o.rm2, uiv_q, ui2_q, bit_hi),
                   cand_below(st_o.rv, st_o.rcut, st_o.rm2, uiv_q, ui2_q),
                   cand_complete(st_o.fv, st_o.fc2, st_o.fmlo2, st_o.fmhi2)};
  assign up_e   = {st_e.rup, st_e.rup, st_e.fup};
  assign up_o   = {st_o.rup, st_o.rup, st_o.fup};

  // take the earliest pair (smallest sum of centres, the first found on a tie)
  always_comb begin
    logic signed [12:0] best, sum;
    cut_v = 1'b0;
    cut_e = '0;
    cut_o = '0;
    best  = '0;
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++) begin
        sum = 13'(cand_e[i].c4) + 13'(cand_o[j].c4);
        if (!(i == 0 && j == 0) && cand_pair(cand_e[i], cand_o[j]) && (!cut_v || sum < best)) begin
          cut_v = 1'b1;
          best  = sum;
          cut_e = quarter_code(cand_e[i].c4[8:0], up_e[i]);
          cut_o = quarter_code(cand_o[j].c4[8:0], up_o[j]);
        end
      end
    end
  end

  // divide out the mean UI
  // A restoring division of (2 usum + ucnt) by 2 ucnt, rounded; the quotient is below 256, so
  // the remainder starts from the dividend's top bits and 8 quotient bits follow.
  logic [14:0] dividend;
  logic [6:0]  divisor;
  logic [8:0]  trial;
  assign dividend = {usum_q, 1'b0} + {9'd0, ucnt_q};
  assign divisor  = {ucnt_q, 1'b0};
  assign trial    = {rem_q, num_q[7]} - {2'b00, divisor};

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
      lost_q     <= '0;
      lo_e_q     <= '0;
      lo_o_q     <= '0;
      tr_e_q     <= '0;
      tr_o_q     <= '0;
      fail_q     <= '0;
      done_q     <= 1'b0;
      usum_q     <= '0;
      ucnt_q     <= '0;
      mean_q     <= 1'b0;
      mstep_q    <= '0;
      rem_q      <= '0;
      num_q      <= '0;
      quo_q      <= '0;
      uiv_q      <= 1'b0;
      ui2_q      <= '0;
    end else begin
      done_q <= 1'b0;

      // collect the UI measurements
      if (start) begin
        usum_q <= '0;
        ucnt_q <= '0;
      end else if (umeas_e || umeas_o) begin
        usum_q <= usum_q + (umeas_e ? 14'(ui2_e) : 14'd0) + (umeas_o ? 14'(ui2_o) : 14'd0);
        ucnt_q <= ucnt_q + 6'(umeas_e) + 6'(umeas_o);
      end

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
            // the choice of bit k; a bit that lost its clock and found nothing takes code 0
            if (recentre_q) begin
              if (st_e.hv && st_o.hv) begin
                tr_e_q[k_q] <= lo_e + st_e.hc;
                tr_o_q[k_q] <= lo_o + st_o.hc;
              end else if (cur.ended) begin
                tr_e_q[k_q] <= '0;
                tr_o_q[k_q] <= '0;
              end
              fail_q[k_q] <= !(st_e.hv && st_o.hv);
            end else begin
              if (nxt.bv) begin
                tr_e_q[k_q] <= nxt.be;
                tr_o_q[k_q] <= nxt.bo;
              end else if (cut_v) begin
                tr_e_q[k_q] <= lo_e + cut_e;
                tr_o_q[k_q] <= lo_o + cut_o;
              end else if (cur.ended) begin
                tr_e_q[k_q] <= '0;
                tr_o_q[k_q] <= '0;
              end
              fail_q[k_q] <= !(nxt.bv || cut_v);
            end
          end
          default: ;
        endcase
        if (k_q == 4'd15) begin
          turning_q <= 1'b0;
          done_q    <= (kind_q == TurnFinish);
          if (fin_pend_q) begin
            mean_q     <= 1'b1;       // the step's turn is over: the end of the sweep
            mstep_q    <= '0;
            fin_pend_q <= 1'b0;
          end
        end
      end

      // divide out the mean UI, then the finishing turn
      if (mean_q) begin
        mstep_q <= mstep_q + 4'd1;
        if (mstep_q == 4'd0) begin
          rem_q <= {1'b0, dividend[14:8]};
          num_q <= dividend[7:0];
        end else begin
          rem_q <= trial[8] ? {rem_q[6:0], num_q[7]} : trial[7:0];
          num_q <= {num_q[6:0], 1'b0};
          quo_q <= {quo_q[5:0], !trial[8]};
        end
        if (mstep_q == 4'd8) begin
          // the measured mean, else the register's UI (0: none)
          uiv_q     <= (ucnt_q != '0) || (ui2_i != '0);
          ui2_q     <= (ucnt_q != '0) ? {quo_q[6:0], !trial[8]} : ui2_i;
          mean_q    <= 1'b0;
          turning_q <= 1'b1;
          kind_q    <= TurnFinish;
          k_q       <= '0;
        end
      end

      if (sw_start_i) begin
        turning_q  <= 1'b1;
        kind_q     <= TurnStart;
        k_q        <= '0;
        fin_pend_q <= 1'b0;
        mean_q     <= 1'b0;
        recentre_q <= recentre_i;
      end else if (sw_step_end_i) begin
        turning_q <= 1'b1;
        kind_q    <= TurnStep;
        k_q       <= '0;
        rep_q     <= sw_rep_step_i;
        err_e_q   <= err_e_i;
        err_o_q   <= err_o_i;
        lost_q    <= lost_i;
      end else if (sw_finish_i) begin
        if (turning_q && !(k_q == 4'd15)) begin
          fin_pend_q <= 1'b1;
        end else begin
          mean_q  <= 1'b1;
          mstep_q <= '0;
        end
      end
    end
  end

  assign lo_e_o      = lo_e_q;
  assign lo_o_o      = lo_o_q;
  assign trained_e_o = tr_e_q;
  assign trained_o_o = tr_o_q;
  assign busy_o      = turning_q || fin_pend_q || mean_q;
  assign done_o      = done_q;
  assign fail_o      = fail_q;

endmodule
