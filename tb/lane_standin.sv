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
//   - bclk[b] is ck250 of des2to8, cke / 4, and cke is the e line's deskew output: it moves with
//     line e's delay at its current code (code_delay, ps, rounded to the 125 ps tick). Edge k of
//     bclk[b] lies at ph_b[b] + 32 k + D ticks, D the delay of the code then (relative to code
//     0); a code change moves the next edge, one word at a time, and the words stay one per edge
//     (word k holds groups 4 k + wph[b] ..., whatever the delay: the decisions' own shift is in
//     code_k). code_delay comes from code_delay.hex when the lane folder has it (the fifth file
//     of the shared interface); otherwise, and for the bench's own tables unless the bench writes
//     code_delay and sets have_delay, derive_delays() takes it from code_k: between the first and
//     the last code where k changes, k rises by dk UI over dc codes, so the line moves
//     500 dk / dc ps a code (500 (k(127) - k(0)) / 127 when k changes fewer than twice).
//   - e edge n lies at T_rx0 + 2n UI, o edge n one UI later; T_rx0 = the first TX take plus
//     lat_ui UI (lat_ui >= the largest k + 8, so that every decided bit has been sent).
//   - the forwarded clock can be stopped (fwd_run = 0): the RX word clock and every bit's word
//     clock stop.
// Time base: a tick of 125 ps (1 UI = 4 ticks, a word clock period = 32 ticks). The tables are
// read from +lane_dir=DIR (skew.hex, code_k.hex, code_perr.hex, trim_pone.hex, and code_delay.hex
// when present) when given, or written by the bench. Decisions come from an xorshift64 generator seeded by the bench.
// Test hooks (set by the bench): dead[b] (bit b's slicers read 0), inject[b] (extra error
// probability / 65536 on bit b's data decisions). For the bench's checks it keeps, per bit, the
// codes and trims its last word was made at (w_code_e, w_code_o, w_trim_e, w_trim_o).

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
  int unsigned code_delay [16*2*128];   // ps
  bit          have_delay = 1'b0;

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
  longint      base [16];           // bit b's word clock: nominal tick of its last edge (no delay)
  longint      rise [16];           // tick of its last rising edge
  int          ph_used [16];        // the phase that base[] follows
  logic [6:0]  w_code_e [16], w_code_o [16];
  logic [5:0]  w_trim_e [16], w_trim_o [16];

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

  // line delays from the k tables (see the header), for the lines without a delay table
  function automatic void derive_delays();
    for (int i = 0; i < 32; i++) begin
      int c1, c2, k1, k2;
      real slope;
      c1 = -1;
      c2 = -1;
      for (int c = 1; c < 128; c++) begin
        if (code_k[i * 128 + c] != code_k[i * 128 + c - 1]) begin
          if (c1 < 0) c1 = c;
          c2 = c;
        end
      end
      if (c1 >= 0 && c2 > c1) begin
        k1 = int'(code_k[i * 128 + c1]);
        k2 = int'(code_k[i * 128 + c2]);
        slope = 500.0 * real'(k2 - k1) / real'(c2 - c1);
      end else begin
        slope = 500.0 * (real'(code_k[i * 128 + 127]) - real'(code_k[i * 128])) / 127.0;
      end
      if (slope < 0.0) slope = 0.0;
      for (int c = 0; c < 128; c++) code_delay[i * 128 + c] = unsigned'(int'(slope * real'(c) + 0.5));
    end
  endfunction

  // delay of bit b's word clock at code c of line e, ticks, against code 0
  function automatic longint dticks(input int b, input int c);
    return longint'((int'(code_delay[b * 256 + c]) - int'(code_delay[b * 256]) + 62) / TickPs);
  endfunction

  // ---- optional tables from +lane_dir ----
  initial begin
    string dir;
    for (int b = 0; b < 16; b++) begin
      ph_used[b] = -1;
      rise[b]    = -Period;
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
      f = {dir, "/code_delay.hex"};
      fd = $fopen(f, "r");
      if (fd != 0) begin
        $fclose(fd);
        $readmemh(f, code_delay);
        have_delay = 1'b1;
      end else begin
        derive_delays();
      end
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
        longint d;
        d = dticks(b, int'(code_e_i[b]));
        // RX: the word of bit b, made one tick after its word clock rose (the bit's des2to8
        // register takes it on its next edge; codes read now, so a change takes effect on the
        // next word)
        if (fwd_run && rise[b] == tick - 1) begin
          longint trx0, mmax, m;
          logic [7:0] q;
          trx0 = tx_started ? (t_cap0 + longint'(lat_ui * UiTicks)) : 0;
          // the last group whose o edge m+3 lies at least one UI before the nominal edge
          mmax = floor_div(base[b] + 1 - UiTicks - UiTicks - trx0, 2 * UiTicks) - 3;
          m    = mmax - pmod(mmax - wph[b], 4);
          for (int i = 0; i < 4; i++) begin
            q[2*i]   = decide(b, 0, m + i, int'(code_e_i[b]), int'(trim_e_i[b]));
            q[2*i+1] = decide(b, 1, m + i, int'(code_o_i[b]), int'(trim_o_i[b]));
          end
          q_o[b]      = q;
          w_code_e[b] = code_e_i[b];
          w_code_o[b] = code_o_i[b];
          w_trim_e[b] = trim_e_i[b];
          w_trim_o[b] = trim_o_i[b];
        end
        // bit b's word clock: a new phase (set by the bench) puts the grid of nominal edges
        // ph_b + 32 k in place; the next edge comes when the time less the line's delay reaches
        // the next nominal edge (a code step of at most 8 codes moves it by about a tick, far
        // less than a period: no edge is skipped or doubled)
        if (ph_b[b] != ph_used[b]) begin
          ph_used[b] = ph_b[b];
          base[b]    = longint'(ph_b[b]) + Period * floor_div(tick - d - longint'(ph_b[b]), Period);
        end
        if (tick - d >= base[b] + Period) begin
          base[b] += Period;
          rise[b] = tick;
        end
        bclk_o[b] = fwd_run && (tick - rise[b] < Period / 2);
      end
    end
  end

endmodule
