// word_align: word alignment of the 16 RX bits (DR-1).
//
// Function: after clear_i (slips and delays to 0), while capture_i is high, records for each
//   bit the first word strobe, counted from clear_i, on which des8to16 found the marker, and the
//   slip where it sat. capture_i is raised before TX is told to send frames, so every bit's
//   first marker belongs to the same TX frame (the first one: PRBS7 words hold no marker), and
//   the counts compare directly, with no ambiguity of a frame (8 words). apply_i sets each bit's
//   slip to its marker's and its delay to (latest count - its count), so that the early bits are
//   held back by whole words; a delay beyond MaxDelay raises spread_err_o.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); clear_i, capture_i, apply_i;
//   wvalid_i (des8to16's word valid, common to the bits); mk_found_i, mk_slip_i (per bit, with
//   wvalid_i); slip_o, delay_o (per bit); all_found_o; spread_err_o (valid after apply_i).
// Topology: a strobe counter, per bit a found flag, slip and count register, and the delay
//   computation (a maximum over 16 counts and 16 subtractions).

`timescale 1ns / 1ps

module word_align #(
  parameter int unsigned MaxDelay = 7   // longest delay of word_delay, words
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,
  input  logic             capture_i,
  input  logic             apply_i,
  input  logic             wvalid_i,
  input  logic [15:0]      mk_found_i,
  input  logic [15:0][3:0] mk_slip_i,
  output logic [15:0][3:0] slip_o,
  output logic [15:0][2:0] delay_o,
  output logic             all_found_o,
  output logic             spread_err_o
);

  localparam int unsigned CntW = 8;   // strobes counted while capturing (saturating)

  logic [CntW-1:0]          cnt_q, cnt_d;
  logic [15:0]              found_q, found_d;
  logic [15:0][3:0]         mslip_q, mslip_d;
  logic [15:0][CntW-1:0]    mcnt_q, mcnt_d;
  logic [15:0][3:0]         slip_q, slip_d;
  logic [15:0][2:0]         delay_q, delay_d;
  logic                     spread_q, spread_d;
  logic [CntW-1:0]          latest;
  logic [15:0][CntW-1:0]    lag;      // latest - own count: the bit's delay in words

  always_comb begin
    latest = '0;
    for (int b = 0; b < 16; b++) begin
      if (mcnt_q[b] > latest) latest = mcnt_q[b];
    end
    for (int b = 0; b < 16; b++) lag[b] = latest - mcnt_q[b];
  end

  always_comb begin
    cnt_d    = cnt_q;
    found_d  = found_q;
    mslip_d  = mslip_q;
    mcnt_d   = mcnt_q;
    slip_d   = slip_q;
    delay_d  = delay_q;
    spread_d = spread_q;
    if (clear_i) begin
      cnt_d    = '0;
      found_d  = '0;
      slip_d   = '0;
      delay_d  = '0;
      spread_d = 1'b0;
    end else begin
      if (capture_i && wvalid_i) begin
        if (cnt_q != '1) cnt_d = cnt_q + CntW'(1);
        for (int b = 0; b < 16; b++) begin
          if (mk_found_i[b] && !found_q[b]) begin
            found_d[b] = 1'b1;
            mslip_d[b] = mk_slip_i[b];
            mcnt_d[b]  = cnt_q;
          end
        end
      end
      if (apply_i) begin
        for (int b = 0; b < 16; b++) begin
          slip_d[b]  = mslip_q[b];
          delay_d[b] = 3'(lag[b]);
          if (lag[b] > CntW'(MaxDelay)) spread_d = 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q    <= '0;
      found_q  <= '0;
      mslip_q  <= '0;
      mcnt_q   <= '0;
      slip_q   <= '0;
      delay_q  <= '0;
      spread_q <= 1'b0;
    end else begin
      cnt_q    <= cnt_d;
      found_q  <= found_d;
      mslip_q  <= mslip_d;
      mcnt_q   <= mcnt_d;
      slip_q   <= slip_d;
      delay_q  <= delay_d;
      spread_q <= spread_d;
    end
  end

  assign slip_o       = slip_q;
  assign delay_o      = delay_q;
  assign all_found_o  = &found_q;
  assign spread_err_o = spread_q;

endmodule
