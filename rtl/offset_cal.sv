// offset_cal: slicer offset calibration of one data bit, both slicers at once.
//
// Function: a successive-approximation search over each slicer's signed trim
//   s = (t5 ? -m : +m), m = {t4..t0}, made through the whole receive path while the driver is
//   idle (no line current), so that each slicer reads half ones (architecture, "Lane":
//   reference; design review DR-2, DR-8). t5 = 0 raises the slicer's threshold, t5 = 1 lowers it.
//   Step 1 counts ones at s = 0 and sets the sign (more than half ones: the threshold is too low,
//   so it must rise, t5 = 0). Steps 2..6 try t4 down to t0 one at a time and keep a bit while the
//   count stays on the side it started on in step 1. A step ignores PipeWords words after the trim
//   changes (the words still in the slicer, des2to8 and elastic-buffer pipeline), then counts the
//   ones of WordsPerStep words: 8 decisions a word and slicer. With the defaults a calibration takes
//   6 x (4 + 16) = 120 words.
//   range_err_o: the offset lies beyond the trim range, i.e. a slicer ended at magnitude 31 with
//   its count still on the side it started on (t0 kept at m = 31).
//
// Ports: clk_i, rst_ni (RX word clock domain, asynchronous active-low reset); start_i (one-cycle
//   pulse; restarts a running calibration); word_valid_i, word_i (one 16-bit word of decisions,
//   word_i[0] earliest, even bits from slicer_e, odd bits from slicer_o); trim_e_o, trim_o_o
//   ({t5, t4..t0}); busy_o; done_o (high from the end of a calibration until the next start);
//   range_err_o (valid with done_o).
//
// Topology: one step counter, one word counter, two ones counters (e, o) and two trim registers;
//   all in clk_i. No clock-domain crossing inside this module.

`timescale 1ns / 1ps

module offset_cal #(
  parameter int unsigned WordsPerStep = 16,  // 16-bit words counted per SAR step
  parameter int unsigned PipeWords    = 4    // words ignored after each trim change
) (
  input  logic        clk_i,          // RX word clock domain
  input  logic        rst_ni,         // asynchronous active-low reset
  input  logic        start_i,        // one-cycle pulse: calibrate (the driver is idle)
  input  logic        word_valid_i,   // word_i carries a new 16-bit word this cycle
  input  logic [15:0] word_i,         // decisions, word_i[0] earliest; even bits from slicer_e, odd from slicer_o
  output logic [5:0]  trim_e_o,       // slicer_e trim {t5, t4..t0}
  output logic [5:0]  trim_o_o,       // slicer_o trim
  output logic        busy_o,
  output logic        done_o,         // high from the end of calibration until the next start
  output logic        range_err_o     // the offset lies beyond the trim range (magnitude 31 and still on one side)
);

  localparam int unsigned DecPerStep = WordsPerStep * 8;           // decisions a slicer, a step
  localparam int unsigned CntW       = $clog2(DecPerStep + 1);     // ones counter width
  localparam int unsigned WcntW      = $clog2(PipeWords + WordsPerStep + 1);
  localparam int unsigned LastWord   = PipeWords + WordsPerStep - 1;
  localparam int unsigned HalfDec    = DecPerStep / 2;             // "more than half ones": count > HalfDec

  // ---- registers ----
  logic             busy_q, busy_d;
  logic             done_q, done_d;
  logic             range_err_q, range_err_d;
  logic [2:0]       step_q, step_d;        // 0: sign, 1..5: magnitude bits t4..t0
  logic [WcntW-1:0] wcnt_q, wcnt_d;        // words since the trim last changed
  logic [CntW-1:0]  ones_e_q, ones_e_d;
  logic [CntW-1:0]  ones_o_q, ones_o_d;
  logic             side_e_q, side_e_d;    // step 1's side: 1 = more than half ones
  logic             side_o_q, side_o_d;
  logic [5:0]       trim_e_q, trim_e_d;
  logic [5:0]       trim_o_q, trim_o_d;

  // ---- ones of one word, each slicer ----
  logic [3:0] pop_e, pop_o;
  always_comb begin
    pop_e = '0;
    pop_o = '0;
    for (int i = 0; i < 8; i++) begin
      pop_e = pop_e + {3'b000, word_i[2*i]};
      pop_o = pop_o + {3'b000, word_i[2*i+1]};
    end
  end

  // ---- the SAR ----
  logic            counting;     // this word is one of the counted ones
  logic            last_word;    // this word closes the step
  logic [CntW-1:0] tot_e, tot_o; // the step's count including this word
  logic            high_e, high_o;
  logic [2:0]      bit_idx;      // magnitude bit under trial in steps 1..5 (4 down to 0)

  assign counting  = busy_q && word_valid_i && (wcnt_q >= WcntW'(PipeWords));
  assign last_word = busy_q && word_valid_i && (wcnt_q == WcntW'(LastWord));
  assign tot_e     = ones_e_q + CntW'(pop_e);
  assign tot_o     = ones_o_q + CntW'(pop_o);
  assign high_e    = tot_e > CntW'(HalfDec);
  assign high_o    = tot_o > CntW'(HalfDec);
  assign bit_idx   = 3'd5 - step_q;

  logic upper_e, upper_o;        // t4..t1 all kept
  assign upper_e   = &trim_e_q[4:1];
  assign upper_o   = &trim_o_q[4:1];

  always_comb begin
    busy_d      = busy_q;
    done_d      = done_q;
    range_err_d = range_err_q;
    step_d      = step_q;
    wcnt_d      = wcnt_q;
    ones_e_d    = ones_e_q;
    ones_o_d    = ones_o_q;
    side_e_d    = side_e_q;
    side_o_d    = side_o_q;
    trim_e_d    = trim_e_q;
    trim_o_d    = trim_o_q;

    if (start_i) begin
      // trims to s = 0 and count the sign step after the pipeline
      busy_d      = 1'b1;
      done_d      = 1'b0;
      range_err_d = 1'b0;
      step_d      = 3'd0;
      wcnt_d      = '0;
      ones_e_d    = '0;
      ones_o_d    = '0;
      trim_e_d    = 6'd0;
      trim_o_d    = 6'd0;
    end else if (busy_q && word_valid_i) begin
      wcnt_d = wcnt_q + WcntW'(1);
      if (counting) begin
        ones_e_d = tot_e;
        ones_o_d = tot_o;
      end
      if (last_word) begin
        wcnt_d   = '0;
        ones_e_d = '0;
        ones_o_d = '0;
        if (step_q == 3'd0) begin
          // sign: more than half ones -> raise the threshold (t5 = 0), then try t4
          side_e_d = high_e;
          side_o_d = high_o;
          trim_e_d = {~high_e, 5'b10000};
          trim_o_d = {~high_o, 5'b10000};
        end else begin
          // keep the bit under trial while the count stays on the starting side
          if (high_e != side_e_q) trim_e_d[bit_idx] = 1'b0;
          if (high_o != side_o_q) trim_o_d[bit_idx] = 1'b0;
          if (step_q != 3'd5) begin
            trim_e_d[bit_idx - 3'd1] = 1'b1;
            trim_o_d[bit_idx - 3'd1] = 1'b1;
          end
        end
        if (step_q == 3'd5) begin
          busy_d      = 1'b0;
          done_d      = 1'b1;
          // t4..t1 all kept and t0 kept too: magnitude 31 and still on the starting side
          range_err_d = (upper_e && (high_e == side_e_q)) || (upper_o && (high_o == side_o_q));
        end else begin
          step_d = step_q + 3'd1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q      <= 1'b0;
      done_q      <= 1'b0;
      range_err_q <= 1'b0;
      step_q      <= 3'd0;
      wcnt_q      <= '0;
      ones_e_q    <= '0;
      ones_o_q    <= '0;
      side_e_q    <= 1'b0;
      side_o_q    <= 1'b0;
      trim_e_q    <= 6'd0;
      trim_o_q    <= 6'd0;
    end else begin
      busy_q      <= busy_d;
      done_q      <= done_d;
      range_err_q <= range_err_d;
      step_q      <= step_d;
      wcnt_q      <= wcnt_d;
      ones_e_q    <= ones_e_d;
      ones_o_q    <= ones_o_d;
      side_e_q    <= side_e_d;
      side_o_q    <= side_o_d;
      trim_e_q    <= trim_e_d;
      trim_o_q    <= trim_o_d;
    end
  end

  assign trim_e_o    = trim_e_q;
  assign trim_o_o    = trim_o_q;
  assign busy_o      = busy_q;
  assign done_o      = done_q;
  assign range_err_o = range_err_q;

endmodule
