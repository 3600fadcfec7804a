// slicer_offset_top: the digital side of the slicer_offset bench, run by ngspice's d_cosim under
// Icarus (simulation "ivlng"). Bench code, not product RTL: it wraps the product's offset_cal
// (rtl/offset_cal.sv, unchanged) between the two slicers of the bench and their trim inputs.
//
// Function: captures each slicer's decision on the falling edge of its own sampling clock (as
//   des2to8 retimes them), hands offset_cal one 16-bit word a bench word clock, and applies the
//   trims that offset_cal chooses to each slicer on the falling edge of that slicer's clock, so
//   a code changes only while its slicer precharges (the slicer cell's timing contract). After
//   each trim change it keeps the words invalid for a quiet time and stops the slicers' clocks
//   for most of it (below).
// Ports (all scalar: d_cosim maps them in this order, inputs first):
//   wclk      bench word clock, 1 GHz (one word a slicer decision)
//   rst_n     asynchronous active-low reset
//   go        level from the bench's script; offset_cal's start_i is its rising edge, one wclk
//   ck_e, ck_o     the slicers' sampling clocks as the lane gives them (before the bench's gate)
//   qe, qo    the slicers' held outputs
//   te5..te0, to5..to0   trims to slicer_e and slicer_o, {t5, t4..t0}
//   busy, done, range_err   offset_cal's flags
//   cken_e, cken_o   the bench's gate of each slicer's clock (1: the clock runs)
// Topology: two capture flops (qe on ck_e falling, qo on ck_o falling), a start edge detector and
//   a quiet counter on wclk, offset_cal on wclk, two 6-bit trim registers and two clock-enable
//   flops (ck_e falling, ck_o falling).
//
// The word: the product's word is 8 successive decisions of each slicer (des2to8 and the RX
//   word clock); here every word carries the latest decision of each slicer in all 8 of its
//   slots, {8{qo, qe}}, so a word is one slicer period. The simulation has no noise: at one code
//   and with the line idle every decision is the same, so 8 copies of one decision count as 8
//   decisions would. The bench sets WordsPerStep and PipeWords (see benches/slicer_offset.py).
// The quiet time: the product's PipeWords (4 words of 8 ns) give a new code 32 ns before its
//   first counted decision. The slicers' trim reference needs time after a change: its ladder
//   centre dips by about 17 mV, recovers in some 25 ns and then overshoots (typ), and a change of
//   t5 swaps the trim rails (1 % after 5.5 ns typ, 7 ns slow). The bench's 1 ns words would give a
//   code only PipeWords - 0.5 ns, so after any trim change the wrapper holds word_valid_i low for
//   Quiet word clocks (offset_cal's word counter does not move), and stops both slicers' clocks
//   (low: precharge) for all but the last two of them, which only saves simulation time: the
//   decisions of those words are never counted. The bench sets Quiet (benches/slicer_offset.py:
//   30, so a counted decision falls 31.5 ns after its code change, as the product's first does).

`timescale 1ns / 1ps

module slicer_offset_top #(
  parameter int unsigned WordsPerStep = 1,
  parameter int unsigned PipeWords    = 2,
  parameter int unsigned Quiet        = 30
) (
  input  logic wclk,
  input  logic rst_n,
  input  logic go,
  input  logic ck_e,
  input  logic ck_o,
  input  logic qe,
  input  logic qo,
  output logic te5, output logic te4, output logic te3, output logic te2, output logic te1, output logic te0,
  output logic to5, output logic to4, output logic to3, output logic to2, output logic to1, output logic to0,
  output logic busy,
  output logic done,
  output logic range_err,
  output logic cken_e,
  output logic cken_o
);

  // ---- decisions, each on its own clock's falling edge ----
  logic qe_q, qo_q;
  always_ff @(negedge ck_e or negedge rst_n) begin
    if (!rst_n) qe_q <= 1'b0;
    else        qe_q <= qe;
  end
  always_ff @(negedge ck_o or negedge rst_n) begin
    if (!rst_n) qo_q <= 1'b0;
    else        qo_q <= qo;
  end

  // ---- start: the rising edge of go, one wclk cycle ----
  logic go_q, start;
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) go_q <= 1'b0;
    else        go_q <= go;
  end
  assign start = go & ~go_q;

  // ---- the product's SAR ----
  logic [15:0] word;
  logic [5:0]  trim_e, trim_o;
  logic        word_valid;
  assign word = {8{qo_q, qe_q}};   // word[0] = slicer_e, word[1] = slicer_o, ...

  offset_cal #(
    .WordsPerStep (WordsPerStep),
    .PipeWords    (PipeWords)
  ) u_offset_cal (
    .clk_i        (wclk),
    .rst_ni       (rst_n),
    .start_i      (start),
    .word_valid_i (word_valid),
    .word_i       (word),
    .trim_e_o     (trim_e),
    .trim_o_o     (trim_o),
    .busy_o       (busy),
    .done_o       (done),
    .range_err_o  (range_err)
  );

  // ---- quiet time after each trim change ----
  logic [11:0] trims_q;
  logic [7:0]  quiet_q, quiet_d;
  logic        run_d;
  always_comb begin
    quiet_d = (quiet_q != 8'd0) ? quiet_q - 8'd1 : 8'd0;
    if ({trim_e, trim_o} != trims_q) quiet_d = 8'(Quiet);
    run_d = (quiet_d <= 8'd2);
  end
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      trims_q <= 12'd0;
      quiet_q <= 8'd0;
    end else begin
      trims_q <= {trim_e, trim_o};
      quiet_q <= quiet_d;
    end
  end
  assign word_valid = (quiet_q == 8'd0);

  // ---- trims and clock gates to the slicers, each changed while its slicer precharges ----
  logic [5:0] te_q, to_q;
  logic       run_q, cken_e_q, cken_o_q;
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) run_q <= 1'b1;
    else        run_q <= run_d;
  end
  always_ff @(negedge ck_e or negedge rst_n) begin
    if (!rst_n) begin
      te_q     <= 6'd0;
      cken_e_q <= 1'b1;
    end else begin
      te_q     <= trim_e;
      cken_e_q <= run_q;
    end
  end
  always_ff @(negedge ck_o or negedge rst_n) begin
    if (!rst_n) begin
      to_q     <= 6'd0;
      cken_o_q <= 1'b1;
    end else begin
      to_q     <= trim_o;
      cken_o_q <= run_q;
    end
  end
  assign {te5, te4, te3, te2, te1, te0} = te_q;
  assign {to5, to4, to3, to2, to1, to0} = to_q;
  assign cken_e = cken_e_q;
  assign cken_o = cken_o_q;

  // ---- the calibration's trace, for the bench's log: every valid word while offset_cal is busy ----
  always @(posedge wclk) begin
    if (busy && word_valid) begin
      $display("SAR %0t trim_e %b trim_o %b qe %b qo %b", $time, trim_e, trim_o, qe_q, qo_q);
    end
  end

endmodule
