// Behavioural lane stand-in for the logic bench and the training harness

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
  int          stop_above [16];     // bit b's word clock stops while its e code lies above this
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
  int          dcode [16];          // the e code that dval[] holds the delay of
  longint      dval [16];
  logic [6:0]  w_code_e [16], w_code_o [16];
  logic [5:0]  w_trim_e [16], w_trim_o [16];

  function automatic int unsigned rand16();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 7);
    rng = rng ^ (rng << 17);
    return int'(rng[31:16]);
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
    w    = j >>> 3;
    idle = 1'b1;                       // before the TX started, the line carries no current
    if (tx_started && j >= 0) begin
      if (w >= ntaken || w < ntaken - Ring) begin
        causality_errors++;            // not sent yet, or forgotten: lat_ui too small
      end else begin
        idle = ring_idle[b][int'(w & (Ring - 1))];
      end
    end
    if (idle) begin
      // no line current: the slicer reads its own offset against its trim
      p = trim_pone[(b * 2 + l) * 64 + trim];
      return rand16() < p;
    end
    v = ring_d[b][int'(w & (Ring - 1))][int'(j & 7)];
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
      stop_above[b] = 127;
      dcode[b]  = -1;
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
  // Period is 32 ticks, so the phases below are masks and shifts.
  initial begin
    logic [15:0] nb;
    tx_clk_o = 1'b0;
    rx_clk_o = 1'b0;
    bclk_o   = '0;
    q_o      = '0;
    forever begin
      #(TickPs);
      tick++;
      // take the TX words one tick before the TX clock rises (they are stable then)
      if (((tick - ph_tx) & (Period - 1)) == Period - 1) begin
        if (!tx_rst_ni) begin
          tx_started = 1'b0;
          ntaken     = 0;
        end else begin
          if (!tx_started) begin
            tx_started = 1'b1;
            t_cap0     = tick;
          end
          for (int b = 0; b < 16; b++) begin
            ring_d[b][int'(ntaken & (Ring - 1))]    = tx_d_i[b];
            ring_idle[b][int'(ntaken & (Ring - 1))] = tx_idle_i[b];
          end
          ntaken++;
        end
      end
      tx_clk_o = ((tick - ph_tx) & (Period - 1)) < Period / 2;
      rx_clk_o = fwd_run && (((tick - ph_rx) & (Period - 1)) < Period / 2);
      for (int b = 0; b < 16; b++) begin
        if (int'(code_e_i[b]) != dcode[b]) begin
          dcode[b] = int'(code_e_i[b]);
          dval[b]  = dticks(b, dcode[b]);
        end
        // make the word of bit b one tick after its word clock rose (codes read now, so a
        // change takes effect on the next word)
        if (fwd_run && rise[b] == tick - 1) begin
          longint trx0, mmax, m;
          logic [7:0] q;
          trx0 = tx_started ? (t_cap0 + longint'(lat_ui * UiTicks)) : 0;
          // the last group whose o edge m+3 lies at least one UI before the nominal edge
          mmax = ((base[b] + 1 - UiTicks - UiTicks - trx0) >>> 3) - 3;
          m    = mmax - ((mmax - wph[b]) & 3);
          for (int i = 0; i < 4; i++) begin
            q[2*i]   = decide(b, 0, m + i, int'(code_e_i[b]), int'(trim_e_i[b]));
            q[2*i+1] = decide(b, 1, m + i, int'(code_o_i[b]), int'(trim_o_i[b]));
          end
          q_o[b]      = q;
          w_code_e[b] = code_e_i[b];
          w_code_o[b] = code_o_i[b];
          w_trim_e[b] = trim_e_i[b];
          w_trim_o[b] = trim_o_i[b];
          dval[b]     = dticks(b, dcode[b]);   // the bench may have changed the delay table
        end
        // bit b's word clock: a new phase (set by the bench) puts the grid of nominal edges
        // ph_b + 32 k in place; the next edge comes when the time less the line's delay reaches
        // the next nominal edge (a code step of at most 8 codes moves it by about a tick, far
        // less than a period: no edge is skipped or doubled). A stopped line keeps the grid but
        // makes no edge.
        if (ph_b[b] != ph_used[b]) begin
          ph_used[b] = ph_b[b];
          base[b]    = longint'(ph_b[b]) + Period * ((tick - dval[b] - longint'(ph_b[b])) >>> 5);
        end
        if (tick - dval[b] >= base[b] + Period) begin
          base[b] += Period;
          if (int'(code_e_i[b]) <= stop_above[b]) rise[b] = tick;
        end
        nb[b] = fwd_run && (tick - rise[b] < Period / 2);
      end
      bclk_o = nb;
    end
  end

endmodule
