// lane_standin: behavioural stand-in for the analog part of the ashwire slice (16 data bits and
// the forwarded clock), for the logic bench and the training harness. Not product RTL.
//
// It follows the shared interface text "the model's 16-bit lane as seen by the RTL":
//   - TX: at each TX clock edge the 8-bit word of each data bit (d0 first) and its idle control
//     are taken; serial bit j of bit b is d(j mod 8) of the (j div 8)-th word taken since the TX
//     reset rose. The clock lane is ideal (not modelled).
//   - RX: slicer L (0 = slicer_e, 1 = slicer_o) of bit b at deskew code c decides, on its n-th
//     edge, stream bit 2n + code_k[b][L][c] - skew[b]; it is wrong with probability
//     code_perr / 65536. Where that bit was sent idle (or before the TX started) it reads one with
//     probability trim_pone[b][L][trim] / 65536, trim being the slicer's current trim code.
//   - des2to8 of bit b packs q0 = e edge m, q1 = o edge m, ..., q7 = o edge m+3, m = wph[b] mod 4
//     (random word phase), and puts the word out just after each rising edge of the bit's own
//     word clock bclk[b] (period 4 ns, phase ph_b[b], random); codes and trims are read when a
//     word is made, so they take effect on the next word.
//   - e edge n lies at T_rx0 + 2n UI, o edge n one UI later; T_rx0 = the first TX take plus
//     lat_ui UI (lat_ui >= the largest k + 8, so that every decided bit has been sent).
//   - the forwarded clock can be stopped (fwd_run = 0): the RX word clock and every bit's word
//     clock stop.
// Time base: a tick of 125 ps (1 UI = 4 ticks, a word clock period = 32 ticks). The tables are
// read from +lane_dir=DIR (skew.hex, code_k.hex, code_perr.hex, trim_pone.hex) when given, or
// written by the bench. Decisions come from an xorshift64 generator seeded by the bench.
// Test hooks (set by the bench): dead[b] (bit b's slicers read 0), inject[b] (extra error
// probability / 65536 on bit b's data decisions).

`timescale 1ps / 1ps

module lane_standin (
  input  logic              tx_rst_ni,   // the TX ser8s' reset (the TX logic's reset pin)
  input  logic [16:0][7:0]  tx_d_i,      // ser8 d0..d7 of the 17 lanes (lane 16: clock, ignored)
  input  logic [15:0]       tx_idle_i,   // txdrv idle of the 16 data bits
  input  logic [15:0][6:0]  code_e_i,
  input  logic [15:0][6:0]  code_o_i,
  input  logic [15:0][5:0]  trim_e_i,
  input  logic [15:0][5:0]  trim_o_i,
  output logic              tx_clk_o,
  output logic              rx_clk_o,
  output logic [15:0]       bclk_o,
  output logic [15:0][7:0]  q_o
);

  localparam int TickPs  = 125;
  localparam int UiTicks = 4;
  localparam int Period  = 32;    // ticks of a 250 MHz clock
  localparam int Ring    = 512;   // TX words kept a bit (4096 serial bits)

  // ---- tables (the interface's files) ----
  int unsigned skew [16];
  int unsigned code_k [16*2*128];
  int unsigned code_perr [16*2*128];
  int unsigned trim_pone [16*2*64];

  // ---- settings (written by the bench) ----
  int          ph_tx  = 0;          // TX clock rising edges at ticks = ph_tx (mod 32)
  int          ph_rx  = 7;          // RX word clock
  int          ph_b [16];           // bit word clocks
  int          wph [16];            // des2to8 word phase (m mod 4)
  int          lat_ui = 16;         // T_rx0 - first TX take, UI
  bit          fwd_run = 1'b1;
  bit          dead [16];
  int unsigned inject [16];
  longint unsigned rng = 64'h9e37_79b9_7f4a_7c15;

  // ---- state ----
  longint      tick = 0;
  bit          tx_started = 1'b0;
  longint      t_cap0 = 0;          // tick of the first TX take
  longint      ntaken = 0;          // TX words taken since the TX reset rose
  logic [7:0]  ring_d [16][Ring];
  bit          ring_idle [16][Ring];
  int          causality_errors = 0;

  function automatic int unsigned rand16();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 7);
    rng = rng ^ (rng << 17);
    return int'(rng[31:16]);
  endfunction

  function automatic longint floor_div(input longint a, input longint b);
    longint q;
    q = a / b;
    if ((a % b != 0) && ((a < 0) != (b < 0))) q = q - 1;
    return q;
  endfunction

  function automatic longint pmod(input longint a, input longint b);
    return a - b * floor_div(a, b);
  endfunction

  // one decision of slicer l of bit b on its edge n
  function automatic bit decide(input int b, input int l, input longint n, input int code,
                                input int trim);
    longint j, w;
    int unsigned idx, p;
    bit v, idle;
    if (dead[b]) return 1'b0;
    idx  = unsigned'((b * 2 + l) * 128 + code);
    j    = 2 * n + longint'(code_k[idx]) - longint'(skew[b]);
    w    = floor_div(j, 8);
    idle = 1'b1;                       // before the TX started, the line carries no current
    if (tx_started && j >= 0) begin
      if (w >= ntaken || w < ntaken - Ring) begin
        causality_errors++;            // not sent yet, or forgotten: lat_ui too small
      end else begin
        idle = ring_idle[b][int'(pmod(w, Ring))];
      end
    end
    if (idle) begin
      // no line current: the slicer reads its own offset against its trim
      p = trim_pone[(b * 2 + l) * 64 + trim];
      return rand16() < p;
    end
    v = ring_d[b][int'(pmod(w, Ring))][int'(pmod(j, 8))];
    p = code_perr[idx];
    if (rand16() < p) v = !v;
    if (inject[b] != 0 && rand16() < inject[b]) v = !v;
    return v;
  endfunction

  // ---- optional tables from +lane_dir ----
  initial begin
    string dir;
    for (int b = 0; b < 16; b++) begin
      ph_b[b]   = (b * 5 + 3) % Period;
      wph[b]    = b % 4;
      dead[b]   = 1'b0;
      inject[b] = 0;
      skew[b]   = 0;
    end
    if ($value$plusargs("lane_dir=%s", dir)) begin
      int fd;
      string f;
      f = {dir, "/skew.hex"};
      fd = $fopen(f, "r");
      if (fd == 0) $fatal(1, "lane_standin: cannot open %s", f);
      $fclose(fd);
      $readmemh(f, skew);
      f = {dir, "/code_k.hex"};
      fd = $fopen(f, "r");
      if (fd == 0) $fatal(1, "lane_standin: cannot open %s", f);
      $fclose(fd);
      $readmemh(f, code_k);
      f = {dir, "/code_perr.hex"};
      fd = $fopen(f, "r");
      if (fd == 0) $fatal(1, "lane_standin: cannot open %s", f);
      $fclose(fd);
      $readmemh(f, code_perr);
      f = {dir, "/trim_pone.hex"};
      fd = $fopen(f, "r");
      if (fd == 0) $fatal(1, "lane_standin: cannot open %s", f);
      $fclose(fd);
      $readmemh(f, trim_pone);
    end
  end

  // ---- the tick loop: clocks, TX takes, RX words ----
  initial begin
    tx_clk_o = 1'b0;
    rx_clk_o = 1'b0;
    bclk_o   = '0;
    q_o      = '0;
    forever begin
      #(TickPs);
      tick++;
      // TX: take the words one tick before the TX clock rises (they are stable then)
      if (pmod(tick - ph_tx, Period) == Period - 1) begin
        if (!tx_rst_ni) begin
          tx_started = 1'b0;
          ntaken     = 0;
        end else begin
          if (!tx_started) begin
            tx_started = 1'b1;
            t_cap0     = tick;
          end
          for (int b = 0; b < 16; b++) begin
            ring_d[b][int'(pmod(ntaken, Ring))]    = tx_d_i[b];
            ring_idle[b][int'(pmod(ntaken, Ring))] = tx_idle_i[b];
          end
          ntaken++;
        end
      end
      tx_clk_o = pmod(tick - ph_tx, Period) < Period / 2;
      rx_clk_o = fwd_run && (pmod(tick - ph_rx, Period) < Period / 2);
      for (int b = 0; b < 16; b++) begin
        bclk_o[b] = fwd_run && (pmod(tick - ph_b[b], Period) < Period / 2);
      end
      // RX: a word of bit b one tick after its word clock rises
      if (fwd_run) begin
        for (int b = 0; b < 16; b++) begin
          if (pmod(tick - ph_b[b], Period) == 1) begin
            longint trx0, mmax, m;
            logic [7:0] q;
            trx0 = tx_started ? (t_cap0 + longint'(lat_ui * UiTicks)) : 0;
            // the last group whose o edge m+3 lies at least one UI before now
            mmax = floor_div(tick - UiTicks - UiTicks - trx0, 2 * UiTicks) - 3;
            m    = mmax - pmod(mmax - wph[b], 4);
            for (int i = 0; i < 4; i++) begin
              q[2*i]   = decide(b, 0, m + i, int'(code_e_i[b]), int'(trim_e_i[b]));
              q[2*i+1] = decide(b, 1, m + i, int'(code_o_i[b]), int'(trim_o_i[b]));
            end
            q_o[b] = q;
          end
        end
      end
    end
  end

endmodule
