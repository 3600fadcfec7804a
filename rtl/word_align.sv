// word_align: word alignment of the 16 RX bits (DR-1).
//
// Function: after clear_i (slips and delays to 0), while capture_i is high, each bit takes the
//   slip of the first marker that des8to16 finds on it, and from then on counts the word strobes
//   until every bit has found its first marker: that count is the bit's delay, the words by which
//   it is early against the latest bit (word_delay holds it back by them). capture_i is raised
//   before TX is told to send frames, so every bit's first marker belongs to the same TX frame
//   (the first one: PRBS7 words hold no marker) and the counts compare directly, with no
//   ambiguity of a frame (8 words). A delay beyond MaxDelay raises spread_err_o at apply_i.
// Ports: clk_i (RX word clock), rst_ni (asynchronous active-low); clear_i, capture_i, apply_i;
//   wvalid_i (des8to16's word valid, common to the bits); mk_found_i, mk_slip_i (per bit, with
//   wvalid_i); slip_o, delay_o (per bit); all_found_o; spread_err_o (valid after apply_i).
// Topology: per bit a found flag, the slip and a saturating 4-bit delay counter; the spread flag.

`timescale 1ns / 1ps

module word_align #(
  parameter int unsigned MaxDelay = 5   // longest delay of word_delay, words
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

  logic [15:0]      found_q, found_d;
  logic [15:0][3:0] slip_q, slip_d;
  logic [15:0][3:0] dly_q, dly_d;     // strobes since the bit's first marker, while some bit waits
  logic             spread_q, spread_d;

  always_comb begin
    found_d  = found_q;
    slip_d   = slip_q;
    dly_d    = dly_q;
    spread_d = spread_q;
    if (clear_i) begin
      found_d  = '0;
      slip_d   = '0;
      dly_d    = '0;
      spread_d = 1'b0;
    end else begin
      if (capture_i && wvalid_i && !(&found_q)) begin
        for (int b = 0; b < 16; b++) begin
          if (found_q[b]) begin
            if (dly_q[b] != 4'hf) dly_d[b] = dly_q[b] + 4'd1;
          end else if (mk_found_i[b]) begin
            found_d[b] = 1'b1;
            slip_d[b]  = mk_slip_i[b];
          end
        end
      end
      if (apply_i) begin
        for (int b = 0; b < 16; b++) begin
          if (dly_q[b] > 4'(MaxDelay)) spread_d = 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      found_q  <= '0;
      slip_q   <= '0;
      dly_q    <= '0;
      spread_q <= 1'b0;
    end else begin
      found_q  <= found_d;
      slip_q   <= slip_d;
      dly_q    <= dly_d;
      spread_q <= spread_d;
    end
  end

  always_comb begin
    for (int b = 0; b < 16; b++) delay_o[b] = dly_q[b][2:0];
  end

  assign slip_o       = slip_q;
  assign all_found_o  = &found_q;
  assign spread_err_o = spread_q;

endmodule
