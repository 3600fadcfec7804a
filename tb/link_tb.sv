// Logic bench and training harness of ashwire

`timescale 1ps / 1ps

module link_tb;
  import ashwire_pkg::*;

  // ---------------------------------------------------------------------------------------------
  // The slice: TX logic, RX logic, lane stand-in, APB master
  // ---------------------------------------------------------------------------------------------
  logic              tx_clk, rx_clk;
  logic [15:0]       bclk;
  logic [15:0][7:0]  q;
  logic              tx_rst_n = 1'b0, rx_rst_n = 1'b0, presetn = 1'b0;
  logic [15:0][15:0] tx_word;
  logic              tx_take, tx_mission;
  logic              sb_req, sb_ack, sb_req_w, sb_ack_w;
  bit                cut_ack = 1'b0;
  logic [16:0][7:0]  ser_d;
  logic [15:0]       idle;
  logic [15:0][6:0]  code_e, code_o;
  logic [15:0][5:0]  trim_e, trim_o;
  logic [15:0][15:0] rx_word;
  logic              rx_valid, rx_ready, train_error;
  logic              pclk = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [11:0]       paddr = '0;
  logic [31:0]       pwdata = '0, prdata;
  logic              apb_psel = 1'b0, apb_penable = 1'b0, apb_pwrite = 1'b0;   // set by the tests
  logic [11:0]       apb_paddr = '0;
  logic [31:0]       apb_pwdata = '0;
  logic              pready, pslverr, link_err;

  always #4850 pclk = ~pclk;   // APB clock, 103 MHz, asynchronous to the lane's clocks

  // The tests' class methods set the bus through these copies and the event: Verilator does not
  // re-evaluate the slave's combinational logic after a write made inside a class method, only
  // after one made by a process of the module.
  event apb_set;
  always @(apb_set) begin
    psel    = apb_psel;
    penable = apb_penable;
    pwrite  = apb_pwrite;
    paddr   = apb_paddr;
    pwdata  = apb_pwdata;
  end

  assign sb_req_w = sb_req;
  bit                late_mode = 1'b0;   // the answer wire replayed by the bench (late answers)
  logic              tb_ack = 1'b0;
  event              sb_set;             // the tests changed cut_ack or late_mode (as apb_set below)
  always @(sb_set or tb_ack or sb_ack) sb_ack_w = cut_ack ? 1'b0 : (late_mode ? tb_ack : sb_ack);

  tx_top u_tx (
    .clk_i        (tx_clk),
    .rst_ni       (tx_rst_n),
    .tx_word_i    (tx_word),
    .tx_take_o    (tx_take),
    .tx_mission_o (tx_mission),
    .sb_req_i     (sb_req_w),
    .sb_ack_o     (sb_ack),
    .ser_d_o      (ser_d),
    .idle_o       (idle)
  );

  rx_top u_rx (
    .clk_i         (rx_clk),
    .rst_ni        (rx_rst_n),
    .bclk_i        (bclk),
    .q_i           (q),
    .code_e_o      (code_e),
    .code_o_o      (code_o),
    .trim_e_o      (trim_e),
    .trim_o_o      (trim_o),
    .sb_req_o      (sb_req),
    .sb_ack_i      (sb_ack_w),
    .rx_word_o     (rx_word),
    .rx_valid_o    (rx_valid),
    .rx_ready_o    (rx_ready),
    .train_error_o (train_error),
    .pclk_i        (pclk),
    .presetn_i     (presetn),
    .psel_i        (psel),
    .penable_i     (penable),
    .pwrite_i      (pwrite),
    .paddr_i       (paddr),
    .pwdata_i      (pwdata),
    .prdata_o      (prdata),
    .pready_o      (pready),
    .pslverr_o     (pslverr),
    .link_err_o    (link_err)
  );

  lane_standin u_lane (
    .tx_rst_ni (tx_rst_n),
    .tx_d_i    (ser_d),
    .tx_idle_i (idle),
    .code_e_i  (code_e),
    .code_o_i  (code_o),
    .trim_e_i  (trim_e),
    .trim_o_i  (trim_o),
    .tx_clk_o  (tx_clk),
    .rx_clk_o  (rx_clk),
    .bclk_o    (bclk),
    .q_o       (q)
  );

  // ---------------------------------------------------------------------------------------------
  // Register addresses
  // ---------------------------------------------------------------------------------------------
  localparam logic [11:0] ACtrl       = 12'h000;
  localparam logic [11:0] AStatus     = 12'h004;
  localparam logic [11:0] ATrainWords = 12'h008;
  localparam logic [11:0] AFailBits   = 12'h00c;
  localparam logic [11:0] ASweep      = 12'h010;
  localparam logic [11:0] ALostBits   = 12'h014;
  localparam logic [11:0] ATimeout    = 12'h020;   // + 4 * (phase - 1)

  function automatic logic [11:0] a_codes(input int b);  return 12'h100 + 12'(16 * b);     endfunction
  function automatic logic [11:0] a_trims(input int b);  return 12'h104 + 12'(16 * b);     endfunction
  function automatic logic [11:0] a_errcnt(input int b); return 12'h108 + 12'(16 * b);     endfunction

  // ---------------------------------------------------------------------------------------------
  // The bench's own random numbers (xorshift64, fixed seed)
  // ---------------------------------------------------------------------------------------------
  longint unsigned trng = 64'h2545_f491_4f6c_dd1d;

  function automatic int unsigned trand();
    trng = trng ^ (trng << 13);
    trng = trng ^ (trng >> 7);
    trng = trng ^ (trng << 17);
    return int'(trng[47:16]);
  endfunction


  // ---------------------------------------------------------------------------------------------
  // Scoreboard: mission words taken by TX against words put out by RX
  // ---------------------------------------------------------------------------------------------
  logic [15:0] sent [16][$];
  int          mis_words = 0;       // RX mission words compared (all 16 bits each)
  int          mis_errors = 0;      // bits (lanes) whose word differed, or RX words with nothing sent
  bit          first_ok [16];
  bit          first_seen = 1'b0;
  bit          dv_seen = 1'b0;      // rx_valid seen in this run
  bit          tx_mission_q = 1'b0;

  bit          reseed_words = 1'b0;   // the tests ask for new first words (the TX is in reset)

  always @(posedge tx_clk) begin
    tx_mission_q <= tx_mission;
    if (reseed_words) begin
      for (int b = 0; b < 16; b++) tx_word[b] <= 16'(trand());
      reseed_words = 1'b0;
    end
    if (tx_mission_q && !tx_mission) begin
      // TX left mission (a re-centre): words in flight will not be received
      for (int b = 0; b < 16; b++) sent[b].delete();
    end
    if (tx_take) begin
      for (int b = 0; b < 16; b++) begin
        sent[b].push_back(tx_word[b]);
        tx_word[b] <= 16'(trand());
      end
    end
  end

  always @(posedge rx_clk) begin
    if (rx_valid) begin
      dv_seen = 1'b1;
      for (int b = 0; b < 16; b++) begin
        if (sent[b].size() == 0) begin
          mis_errors++;
        end else begin
          logic [15:0] w;
          w = sent[b].pop_front();
          if (w != rx_word[b]) mis_errors++;
          if (!first_seen) first_ok[b] = (w == rx_word[b]);
        end
      end
      first_seen = 1'b1;
      mis_words++;
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Sweep and calibration monitors (the harness's traces and the bench's checks)
  // ---------------------------------------------------------------------------------------------
  int  fd_trace = 0, fd_cal = 0;
  int  sweep_steps = 0;              // step ends seen in this run
  int  sweep_order_errors = 0;       // reported codes not in order 0, 1, 2, ...
  int  sweep_code_errors = 0;        // a counted decision made at a code other than its step's
  int  cal_trim_errors = 0;          // a word counted by offset_cal made at another trim
  int  false_errors = 0;             // errors at a code whose decisions can't be wrong (perr 0)
  int  last_rep = -1;
  bit  mon_full_sweep = 1'b0;        // the sweep is a full one (order check)

  always @(posedge rx_clk) begin
    if (u_rx.u_seq.sw_start_o) begin
      last_rep       = -1;
      mon_full_sweep = !u_rx.u_seq.recentre_q;
    end
    if (u_rx.u_seq.sw_step_end_o) begin
      sweep_steps++;
      if (mon_full_sweep && int'(u_rx.u_seq.rep_q) != last_rep + 1) sweep_order_errors++;
      last_rep = int'(u_rx.u_seq.rep_q);
    end
  end

  // Per bit: the codes and trims that each word was made at (the stand-in's w_code_*, w_trim_*)
  // follow the word through a copy of the elastic buffer's entries and des8to16's window, so that
  // every decision the RTL counts can be traced to the codes and trims it was made at (DR-10's
  // retiming and the pipeline words). Also the error counts of each swept code (trace).
  typedef logic [25:0] tag_t;        // {code_e, code_o, trim_e, trim_o}
  longint t_rise [16];               // ps: each bit's last word clock edge

  for (genvar gb = 0; gb < 16; gb++) begin : g_mon
    tag_t tag_mem [4];
    tag_t rtag;                      // the tag of the elastic buffer's output byte
    tag_t wtag [4];                  // des8to16's window, wtag[0] the oldest byte
    tag_t wd_tag [2];                // the bytes of des8to16's word
    int   ee = 0, eo = 0;            // errors of the step so far

    always @(posedge u_rx.g_bit[gb].u_bit.bclk_i) begin   // (the RTL's own trigger)
      t_rise[gb] = $time;
      if (u_rx.g_bit[gb].u_bit.u_eb.wr_run_q) begin
        tag_mem[u_rx.g_bit[gb].u_bit.u_eb.wptr_q] <= {u_lane.w_code_e[gb], u_lane.w_code_o[gb],
                                                      u_lane.w_trim_e[gb], u_lane.w_trim_o[gb]};
      end
    end

    always @(posedge rx_clk) begin
      logic [6:0] se, so;
      logic [5:0] te, to;
      int ce, co;
      if (u_rx.g_bit[gb].u_bit.u_eb.rd_run) rtag <= tag_mem[u_rx.g_bit[gb].u_bit.u_eb.rptr_q];
      if (u_rx.g_bit[gb].u_bit.u_eb.rvalid_q) wtag <= '{wtag[1], wtag[2], wtag[3], rtag};
      if (u_rx.wstb) begin
        int s0;
        s0 = int'(u_rx.g_bit[gb].u_bit.slip_i);
        wd_tag <= '{wtag[s0 / 8], wtag[(s0 + 15) / 8]};
      end
      // a counted byte of a sweep step: made at the step's codes
      if (u_rx.u_seq.sw_count_o && u_rx.g_bit[gb].u_bit.u_eb.rvalid_q) begin
        se = u_rx.u_desk.lo_e_q[gb] + u_rx.u_seq.step_q;
        so = u_rx.u_desk.lo_o_q[gb] + u_rx.u_seq.step_q;
        if (rtag[25:19] != se || rtag[18:12] != so) sweep_code_errors++;
        ee += int'(u_rx.g_bit[gb].u_bit.u_deskew.err_e);
        eo += int'(u_rx.g_bit[gb].u_bit.u_deskew.err_o);
      end
      // a word counted by offset_cal: made at the trims of its step
      if (u_rx.g_bit[gb].u_bit.u_cal.counting) begin
        te = u_rx.g_bit[gb].u_bit.u_cal.trim_e_q;
        to = u_rx.g_bit[gb].u_bit.u_cal.trim_o_q;
        for (int i = 0; i < 2; i++) begin
          if (wd_tag[i][11:6] != te || wd_tag[i][5:0] != to) cal_trim_errors++;
        end
      end
      if (u_rx.u_seq.sw_step_end_o) begin
        ce = int'(u_rx.u_desk.lo_e_q[gb]) + int'(u_rx.u_seq.rep_q);
        co = int'(u_rx.u_desk.lo_o_q[gb]) + int'(u_rx.u_seq.rep_q);
        if (u_lane.code_perr[(gb * 2) * 128 + ce] == 0 && ee != 0) false_errors++;
        if (u_lane.code_perr[(gb * 2 + 1) * 128 + co] == 0 && eo != 0) false_errors++;
        if (fd_trace != 0) begin
          $fwrite(fd_trace, "%0d,0,%0d,%0d,%0d\n", gb, ce, ee, 8 * 8);
          $fwrite(fd_trace, "%0d,1,%0d,%0d,%0d\n", gb, co, eo, 8 * 8);
        end
        ee = 0;
        eo = 0;
      end
      if (u_rx.g_bit[gb].u_bit.u_cal.last_word && fd_cal != 0) begin
        $fwrite(fd_cal, "%0d,0,%0d,%0d,%0d,%0d\n", gb, int'(u_rx.g_bit[gb].u_bit.u_cal.step_q) + 1,
                int'(u_rx.g_bit[gb].u_bit.u_cal.trim_e_q), int'(u_rx.g_bit[gb].u_bit.u_cal.tot_e),
                16 * 8);
        $fwrite(fd_cal, "%0d,1,%0d,%0d,%0d,%0d\n", gb, int'(u_rx.g_bit[gb].u_bit.u_cal.step_q) + 1,
                int'(u_rx.g_bit[gb].u_bit.u_cal.trim_o_q), int'(u_rx.g_bit[gb].u_bit.u_cal.tot_o),
                16 * 8);
      end
    end
  end

  // DR-10: the lane's codes and trims change only on a rising edge of the bit's own word clock,
  // codes by at most 8 a change; the time of the last change of any lane code and of the last
  // elastic-buffer restart (the buffers are restarted after the deskew's codes have arrived)
  int     retime_errors = 0;         // a change of a bit's codes or trims off its word clock's edge
  int     step_errors = 0;           // a code change of more than 8 codes
  longint t_code_change = 0;         // ps
  longint t_eb_restart = 0;          // ps

  always @(posedge rx_clk) if (u_rx.eb_restart) t_eb_restart = $time;

  // the largest word delay of word alignment met in the bench (reported by dr3_random_phases)
  int max_delay_seen = 0;
  always @(posedge rx_clk) begin
    if (u_rx.u_seq.al_apply_o) begin
      for (int b = 0; b < 16; b++) begin
        if (int'(u_rx.u_align.dly_q[b]) > max_delay_seen) max_delay_seen = int'(u_rx.u_align.dly_q[b]);
      end
    end
  end

  logic [25:0] ctl_prev [16] = '{default: '0};
  logic [15:0] bside_rst_n;

  for (genvar gb = 0; gb < 16; gb++) begin : g_retime
    assign bside_rst_n[gb] = u_rx.g_bit[gb].u_bit.u_ctl_cdc.bside_rst_n;
  end

  // one process for all bits (one trigger a bus, not one a bit)
  always @(code_e or code_o or trim_e or trim_o) begin
    for (int b = 0; b < 16; b++) begin
      logic [25:0] ctl;
      int de, dd;
      ctl = {code_e[b], code_o[b], trim_e[b], trim_o[b]};
      if (ctl != ctl_prev[b]) begin
        if (bside_rst_n[b]) begin   // (a reset clears them at once: not counted)
          if ($time != t_rise[b]) retime_errors++;
          de = int'(code_e[b]) - int'(ctl_prev[b][25:19]);
          dd = int'(code_o[b]) - int'(ctl_prev[b][18:12]);
          if (de > 8 || de < -8 || dd > 8 || dd < -8) step_errors++;
          if (ctl[25:12] != ctl_prev[b][25:12]) t_code_change = $time;
        end
        ctl_prev[b] = ctl;
      end
    end
  end

  // Late sideband answers: the bench stands between TX's answer wire and the RX (late_mode). It
  // decodes TX's answers in TX clocks and sends them on in order, as pulses of their own length;
  // with late_hold it keeps the first answer to CmdPrbs back until late_release, and the answers
  // behind it wait too.
  bit     late_hold = 1'b0, late_release = 1'b0, late_held_done = 1'b0;
  int     late_q [$];
  int     ack_len = 0, emit_hi = 0, emit_lo = 0, emit_cmd = 0;
  longint t_idle_sent = 0;           // ps: end of an Idle answer sent on after the release
  always @(posedge tx_clk) begin
    if (sb_ack) begin
      ack_len++;
    end else if (ack_len != 0) begin
      if (ack_len >= 2) late_q.push_back(int'(sb_decode(5'(ack_len))));
      ack_len = 0;
    end
    if (emit_hi > 0) begin
      emit_hi--;
      if (emit_hi == 0) begin
        tb_ack  <= 1'b0;
        emit_lo = 4;
        if (emit_cmd == int'(CmdIdle) && late_release) t_idle_sent = $time;
      end
    end else if (emit_lo > 0) begin
      emit_lo--;
    end else if (late_q.size() > 0) begin
      if (!(late_hold && !late_held_done && late_q[0] == int'(CmdPrbs) && !late_release)) begin
        if (late_q[0] == int'(CmdPrbs)) late_held_done = 1'b1;
        emit_cmd = late_q.pop_front();
        emit_hi  = (emit_cmd + 1) * 4;
        tb_ack  <= 1'b1;
      end
    end
  end

  // +debug: the sequencer's states as they change
  bit debug = 1'b0;
  initial debug = $test$plusargs("debug");
  logic [4:0] st_prev = '0;
  always @(posedge rx_clk) begin
    if (debug && u_rx.u_seq.st_q != st_prev) begin
      $display("debug %0t ns: state %0d -> %0d (reason %0d, fail bits %h, retries %0d)", $time / 1000,
               st_prev, u_rx.u_seq.st_q, u_rx.u_seq.reason_q, u_rx.u_seq.fbits_q, u_rx.u_seq.retries_q);
    end
    st_prev <= u_rx.u_seq.st_q;
  end

  // ---------------------------------------------------------------------------------------------
  // Bench state used by the tests
  // ---------------------------------------------------------------------------------------------
  // A line of a bit: the sampling point at code c lies at x(c) = x0 + c / cpu UI of the bit's
  // stream (cpu: codes a UI); it decides the UI floor(x), k = floor(x); the distance to the
  // nearer data crossing, d = min(frac, 1 - frac), gives perr = 0.5 erfc((d - h) / (sqrt2 sig))
  // (h: half the width of the crossing region, sig: its spread), at most 0.5.
  real line_x0 [16][2];
  real line_cpu [16][2];
  real slicer_off [16][2];           // planted offsets, LSB of the trim

  int run_limit_words = 6000;        // words a training may take before the run is stopped
  int incomplete_seen = 0;           // tl2: bits with a line that has no complete window
  logic [31:0] status;               // the last STATUS read
  int n_tests = 0, n_fail = 0, n_known = 0;

  // Known misses: tests that fail and are known to fail, each with its reason.
  //   offset_cal_within_1lsb: the SAR of offset_cal (the shared interface: keep a bit while the
  //     count stays on its starting side) ends at the trim code on the near side of the offset, so
  //     the residue lies below one LSB only without noise; with 0.4 LSB of slicer noise the last
  //     comparison goes the wrong way when the offset lies within a few hundredths of an LSB
  //     above a code, and a residue a few hundredths above one LSB occurs (on one slicer of 32 in
  //     the first bench's draws, 1.01 LSB; the draws have changed with the bench since, and the
  //     case can pass, but its cause stays). Rounding to the nearer code needs a seventh
  //     comparison, a change of the shared interface. The nearly noise-free case is
  //     offset_cal_quiet_within_1lsb.
  string known_miss [$] = {"offset_cal_within_1lsb"};
  string only = "";

  // The tests and their helpers are static methods of one class: Verilator emits each once,
  // where it would copy a task into every place that calls it.
  class Bench;

    // ---------------------------------------------------------------------------------------------
    // APB master
    // ---------------------------------------------------------------------------------------------
    // the access phase lasts until PREADY is high at a rising edge (per-bit registers: a round
    // trip to the RX word clock); at most 200 APB clocks, else the run stops
    static task automatic apb_access(input logic [11:0] a, input bit w, input logic [31:0] wd,
                              output logic [31:0] d, output bit err);
      int n;
      @(negedge pclk);
      apb_psel = 1'b1; apb_penable = 1'b0; apb_pwrite = w; apb_paddr = a; apb_pwdata = wd;
      -> apb_set;
      @(negedge pclk);
      apb_penable = 1'b1;
      -> apb_set;
      n = 0;
      forever begin
        bit rdy;
        #100;                       // the slave's outputs for this clock, settled
        rdy = pready;
        err = pslverr;
        d   = prdata;
        @(posedge pclk);
        if (rdy) break;
        n++;
        if (n > 200) $fatal(1, "link_tb: PREADY low for 200 APB clocks at %h", a);
        @(negedge pclk);
      end
      #100;
      apb_psel = 1'b0; apb_penable = 1'b0; apb_pwrite = 1'b0;
      -> apb_set;
    endtask

    static task automatic apb_write(input logic [11:0] a, input logic [31:0] d, output bit err);
      logic [31:0] x;
      apb_access(a, 1'b1, d, x, err);
    endtask

    static task automatic apb_read(input logic [11:0] a, output logic [31:0] d, output bit err);
      apb_access(a, 1'b0, 32'd0, d, err);
    endtask

    static task automatic wr(input logic [11:0] a, input logic [31:0] d);
      bit e;
      apb_write(a, d, e);
      if (e) $fatal(1, "link_tb: PSLVERR on a mapped write to %h", a);
    endtask

    static task automatic rd(input logic [11:0] a, output logic [31:0] d);
      bit e;
      apb_read(a, d, e);
      if (e) $fatal(1, "link_tb: PSLVERR on a mapped read of %h", a);
    endtask


    static function automatic int urange(input int lo, input int hi);   // lo..hi inclusive
      return lo + int'(trand() % unsigned'(hi - lo + 1));
    endfunction

    static function automatic real rrange(input real lo, input real hi);
      return lo + (hi - lo) * real'(trand() % 1000000) / 1000000.0;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Hand-made lanes
    // ---------------------------------------------------------------------------------------------

    static function automatic real erfc_approx(input real x);   // Abramowitz and Stegun 7.1.26
      real t, y, ax;
      ax = (x < 0.0) ? -x : x;
      t  = 1.0 / (1.0 + 0.3275911 * ax);
      y  = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 +
           t * 1.061405429)))) * $exp(-ax * ax);
      return (x < 0.0) ? 2.0 - y : y;
    endfunction

    static function automatic void set_line(input int b, input int l, input real x0, input real cpu,
                                     input real h, input real sig);
      for (int c = 0; c < 128; c++) begin
        real x, fr, d, p;
        int  k, idx;
        x   = x0 + real'(c) / cpu;
        k   = int'($floor(x));
        fr  = x - real'(k);
        d   = (fr < 1.0 - fr) ? fr : 1.0 - fr;
        p   = 0.5 * erfc_approx((d - h) / (1.41421356 * sig));
        if (p > 0.5) p = 0.5;
        idx = (b * 2 + l) * 128 + c;
        u_lane.code_k[idx]    = unsigned'(k);
        u_lane.code_perr[idx] = unsigned'(int'($floor(p * 65536.0 + 0.5)));
      end
      u_lane.have_delay = 1'b0;   // the stand-in derives the line delays from k (set_latency)
      line_x0[b][l]  = x0;
      line_cpu[b][l] = cpu;
    endfunction

    // P(one) of an idle slicer with offset off (LSB) and noise sig (LSB) at each trim code
    static function automatic void set_offset(input int b, input int l, input real off, input real sig);
      for (int t = 0; t < 64; t++) begin
        real s, p;
        int  v;
        s = (t >= 32) ? -real'(t % 32) : real'(t % 32);
        p = 1.0 - 0.5 * erfc_approx((off - s) / (1.41421356 * sig));
        v = int'($floor(p * 65536.0 + 0.5));
        if (v > 65535) v = 65535;
        if (v < 0) v = 0;
        u_lane.trim_pone[(b * 2 + l) * 64 + t] = unsigned'(v);
      end
      slicer_off[b][l] = off;
    endfunction

    // distance (codes) from code c to the nearest eye centre of the line
    static function automatic real centre_dist(input int b, input int l, input int c);
      real x, fr;
      x  = line_x0[b][l] + real'(c) / line_cpu[b][l];
      fr = x - $floor(x) - 0.5;
      return ((fr < 0.0) ? -fr : fr) * line_cpu[b][l];
    endfunction

    static function automatic int k_of(input int b, input int l, input int c);
      return int'(u_lane.code_k[(b * 2 + l) * 128 + c]);
    endfunction

    // the line has a complete window: at least 6 passing codes with a failing code on each side
    static function automatic bit has_complete(input int b, input int l);
      int len;
      bit seen_fail;
      len = 0;
      seen_fail = 1'b0;
      for (int c = 0; c < 128; c++) begin
        if (u_lane.code_perr[(b * 2 + l) * 128 + c] == 0) begin
          len++;
        end else begin
          if (seen_fail && len >= 6) return 1'b1;
          seen_fail = 1'b1;
          len = 0;
        end
      end
      return 1'b0;
    endfunction

    // bits with a line that has no complete window
    static function automatic int incomplete_bits();
      int n;
      n = 0;
      for (int b = 0; b < 16; b++) if (!has_complete(b, 0) || !has_complete(b, 1)) n++;
      return n;
    endfunction

    static function automatic int signed_trim(input logic [5:0] t);
      return t[5] ? -int'(t[4:0]) : int'(t[4:0]);
    endfunction

    // The default lane: every bit its own codes a UI (45..55), phase at code 0, duty error
    // (+-0.08 UI), skew (0..skew_max UI) and slicer offsets (+-20 LSB, noise 0.4 LSB).
    // sharp: crossing regions with sharp edges (h 0.12 UI, sig 0.004 UI) for the tests of the
    // chosen code; else softer ones (h 0.10, sig 0.03) with ragged window edges.
    static function automatic void lane_default(input int skew_max, input bit sharp);
      real h, sig;
      h   = sharp ? 0.12 : 0.10;
      sig = sharp ? 0.004 : 0.03;
      for (int b = 0; b < 16; b++) begin
        real cpu, x0, duty;
        cpu  = rrange(45.0, 55.0);
        x0   = 2.0 + rrange(0.0, 1.0);
        duty = rrange(-0.08, 0.08);
        set_line(b, 0, x0, cpu, h, sig);
        set_line(b, 1, x0 + 1.0 - duty, cpu, h, sig);
        set_offset(b, 0, rrange(-20.0, 20.0), 0.4);
        set_offset(b, 1, rrange(-20.0, 20.0), 0.4);
        u_lane.skew[b] = unsigned'(urange(0, skew_max));
      end
    endfunction

    static function automatic void set_latency();
      int kmax;
      kmax = 0;
      for (int i = 0; i < 16 * 2 * 128; i++) if (int'(u_lane.code_k[i]) > kmax) kmax = int'(u_lane.code_k[i]);
      u_lane.lat_ui = (kmax + 8 > 16) ? kmax + 8 : 16;
      if (!u_lane.have_delay) u_lane.derive_delays();
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Bring-up: resets, clock phases, TX reset at a chosen offset, training
    // ---------------------------------------------------------------------------------------------

    static task automatic reset_all(input bit random_phases);
      rx_rst_n = 1'b0;
      tx_rst_n = 1'b0;
      presetn  = 1'b0;
      cut_ack  = 1'b0;
      late_mode = 1'b0;
      -> sb_set;
      late_hold = 1'b0;
      late_release = 1'b0;
      late_held_done = 1'b0;
      late_q.delete();
      emit_hi = 0;
      emit_lo = 0;
      tb_ack <= 1'b0;
      retime_errors = 0;
      step_errors = 0;
      u_lane.fwd_run = 1'b1;
      for (int b = 0; b < 16; b++) begin
        u_lane.dead[b]   = 1'b0;
        u_lane.stop_above[b] = 127;
        u_lane.inject[b] = 0;
        sent[b].delete();
        first_ok[b] = 1'b0;
      end
      if (random_phases) begin
        u_lane.ph_rx = urange(0, 31);
        for (int b = 0; b < 16; b++) begin
          u_lane.ph_b[b] = urange(0, 31);
          u_lane.wph[b]  = urange(0, 3);
        end
      end
      u_lane.rng = {trand(), trand()} | 64'h1;
      mis_words          = 0;
      mis_errors         = 0;
      first_seen         = 1'b0;
      dv_seen            = 1'b0;
      sweep_steps        = 0;
      sweep_order_errors = 0;
      sweep_code_errors  = 0;
      false_errors       = 0;
      cal_trim_errors    = 0;
      reseed_words = 1'b1;
      #20000;
    endtask

    // releases the resets with the TX's first word at tx_off UI (0..15) after a word-clock
    // boundary of the RX, then waits for the TX to settle
    static task automatic release_all(input int tx_off);
      longint base;
      u_lane.ph_tx = (4 * tx_off) % 32;
      base = (u_lane.tick / 32 + 40) * 32;
      #(longint'(base - 400 - u_lane.tick) * 125);
      presetn  = 1'b1;
      rx_rst_n = 1'b1;
      #(longint'(base + 4 * tx_off - 8 - u_lane.tick) * 125);
      tx_rst_n = 1'b1;
      #200000;
    endtask

    // starts training and waits for data-valid or the error flag (or the run limit)
    static task automatic train(output bit ok);
      int words;
      wr(ACtrl, 32'h1);
      words = 0;
      while (!dv_seen && !train_error && words < run_limit_words) begin
        @(posedge tx_clk);
        @(posedge tx_clk);
        words++;
      end
      if (words >= run_limit_words) $fatal(1, "link_tb: training ran past %0d words", run_limit_words);
      ok = dv_seen && !train_error;
    endtask

    // starts a new training without a chip reset, after an earlier one ended (its error flag
    // clears when the start reaches the RX)
    static task automatic retrain(output bit ok);
      int words;
      wr(ACtrl, 32'h1);
      words = 0;
      while (train_error && words < 64) begin
        wait_words(1);
        words++;
      end
      dv_seen = 1'b0;
      words   = 0;
      while (!dv_seen && !train_error && words < run_limit_words) begin
        wait_words(1);
        words++;
      end
      if (words >= run_limit_words) $fatal(1, "link_tb: training ran past %0d words", run_limit_words);
      ok = dv_seen && !train_error;
    endtask

    // a bit's word clock has risen within the last word clock period
    static function automatic bit clock_runs(input int b);
      return u_lane.tick - u_lane.rise[b] <= 34;
    endfunction

    static task automatic wait_words(input int n);
      repeat (2 * n) @(posedge tx_clk);
    endtask

    static task automatic bring_up(input int tx_off, output bit ok);
      set_latency();
      reset_all(1'b1);
      release_all(tx_off);
      train(ok);
    endtask

    static task automatic read_status();
      repeat (16) @(posedge pclk);   // the status copy is a few clocks old: let it catch up
      rd(AStatus, status);
    endtask
    static function automatic int st_phase();      return int'(status[10:8]);  endfunction
    static function automatic int st_fail_phase(); return int'(status[14:12]); endfunction
    static function automatic int st_reason();     return int'(status[18:16]); endfunction
    static function automatic int st_retries();    return int'(status[21:20]); endfunction

    // ---------------------------------------------------------------------------------------------
    // Results
    // ---------------------------------------------------------------------------------------------

    static task automatic report(input string name, input bit pass, input string why);
      bit known;
      known = 1'b0;
      foreach (known_miss[i]) if (known_miss[i] == name) known = 1'b1;
      n_tests++;
      if (pass) begin
        $display("test %s PASS: %s", name, why);
      end else if (known) begin
        n_known++;
        $display("test %s KNOWN-MISS: %s", name, why);
      end else begin
        n_fail++;
        $display("test %s FAIL: %s", name, why);
      end
    endtask

    static function automatic bit want(input string name);
      return (only == "") || (only == name);
    endfunction

    // checks common to a good link: chosen codes at eye centres (tol codes), pair rule, words
    static function automatic string check_codes(input real tol, output bit ok);
      string why;
      ok  = 1'b1;
      why = "";
      for (int b = 0; b < 16; b++) begin
        int ce, co;
        real de, dd;
        ce = int'(code_e[b]);
        co = int'(code_o[b]);
        de = centre_dist(b, 0, ce);
        dd = centre_dist(b, 1, co);
        if (de > tol || dd > tol) begin
          ok  = 1'b0;
          why = $sformatf("bit %0d codes %0d/%0d lie %.2f/%.2f codes from an eye centre", b, ce, co, de, dd);
        end
        if (k_of(b, 1, co) != k_of(b, 0, ce) + 1) begin
          ok  = 1'b0;
          why = $sformatf("bit %0d: slicer_o samples UI %0d, slicer_e UI %0d (pair rule)", b,
                          k_of(b, 1, co), k_of(b, 0, ce));
        end
      end
      return why;
    endfunction

    // waits for n more mission words (at most n + 64 words of time: a missing word shows as too few)
    static task automatic run_mission(input int n);
      int start, cycles;
      start  = mis_words;
      cycles = 0;
      while (mis_words < start + n && cycles < 2 * (n + 64)) begin
        @(posedge tx_clk);
        cycles++;
      end
    endtask

    // waits until the sequencer is (in = 1) or is no longer (in = 0) in phase ph, at most
    // run_limit_words words; found says whether it happened
    static task automatic wait_phase(input logic [2:0] ph, input bit in, output bit found);
      int cycles;
      cycles = 0;
      while (((u_rx.u_seq.phase == ph) != in) && cycles < 2 * run_limit_words) begin
        @(posedge tx_clk);
        cycles++;
      end
      found = ((u_rx.u_seq.phase == ph) == in);
    endtask

    // ---------------------------------------------------------------------------------------------
    // Tests
    // ---------------------------------------------------------------------------------------------

    // DR-1: TX reset released at each of 16 bit offsets, 0..3 UI of skew a bit; words equal
    static task automatic t_dr1();
      int bad;
      string why;
      bad = 0;
      why = "";
      for (int off = 0; off < 16; off++) begin
        bit ok;
        lane_default(3, 1'b0);
        bring_up(off, ok);
        if (ok) run_mission(48);
        if (!ok || mis_errors != 0 || mis_words < 48) begin
          bad++;
          why = $sformatf("offset %0d UI: link %0b, %0d word errors in %0d words", off, ok, mis_errors, mis_words);
        end
      end
      report("dr1_tx_offsets", bad == 0, (bad == 0) ?
             "16 TX offsets x random skew 0..3 UI: every link up, 48 words on each of 16 bits equal" : why);
    endtask

    // DR-3: random divider and clock phases, skew 0..15 UI: no error at a code whose decisions
    // can't be wrong, and a good link
    static task automatic t_dr3();
      int bad, fe;
      string why;
      bad = 0;
      fe  = 0;
      why = "";
      for (int r = 0; r < 4; r++) begin
        bit ok;
        lane_default(15, 1'b0);
        bring_up(urange(0, 15), ok);
        if (ok) run_mission(32);
        fe += false_errors;
        if (!ok || mis_errors != 0 || false_errors != 0 || sweep_code_errors != 0 || cal_trim_errors != 0) begin
          bad++;
          why = $sformatf("run %0d: link %0b, %0d false errors, %0d counted at a wrong code, %0d word errors",
                          r, ok, false_errors, sweep_code_errors, mis_errors);
        end
      end
      report("dr3_random_phases", bad == 0, (bad == 0) ?
             $sformatf("4 runs of random phases and skew 0..15 UI: no error at any code with perr 0 (both lines, 16 bits), words equal; largest word delay so far %0d of %0d",
                       max_delay_seen, MaxWordDelay) : why);
    endtask

    // DR-5: the eye centre planted at code 0 / at the last code; chosen codes within one step
    static task automatic t_dr5(input bit at_last);
      bit ok, cok;
      string why;
      for (int b = 0; b < 16; b++) begin
        real cpu, x0;
        cpu = rrange(45.0, 55.0);
        // centre of slicer_e at code 0 (or 127): x(c0) = K + 0.5
        x0  = at_last ? (5.5 - 127.0 / cpu) : 2.5;
        set_line(b, 0, x0, cpu, 0.12, 0.004);
        set_line(b, 1, x0 + 1.0 - rrange(-0.04, 0.04), cpu, 0.12, 0.004);
        set_offset(b, 0, 0.0, 0.4);
        set_offset(b, 1, 0.0, 0.4);
        u_lane.skew[b] = unsigned'(urange(0, 3));
      end
      bring_up(urange(0, 15), ok);
      why = check_codes(1.0, cok);
      if (ok) run_mission(16);
      report(at_last ? "dr5_centre_at_last_code" : "dr5_centre_at_code0",
             ok && cok && mis_errors == 0,
             !ok ? "no link" : (!cok ? why : (mis_errors != 0 ? "word errors" :
             "every chosen code within one code of an eye centre, slicer_o one UI after slicer_e, words equal")));
    endtask

    // DR-9 and review case 3: the first mission word on all 16 bits, data-valid on it
    static task automatic t_dr9();
      bit ok, all_first;
      lane_default(7, 1'b0);
      bring_up(urange(0, 15), ok);
      if (ok) run_mission(8);
      all_first = 1'b1;
      for (int b = 0; b < 16; b++) if (!first_ok[b]) all_first = 1'b0;
      report("dr9_case3_first_mission_word", ok && all_first && mis_errors == 0,
             !ok ? "no link" : (!all_first ? "the first word with data-valid is not the first word sent on every bit" :
             (mis_errors != 0 ? "word errors after the first" :
             "data-valid rose on the first mission word on all 16 bits; no word before it was marked valid")));
    endtask

    // review case 1: slicer_e's first window cut at code 0, slicer_o's complete: the pair rule
    static task automatic t_case1();
      bit ok, cok;
      string why;
      for (int b = 0; b < 16; b++) begin
        real cpu, ce, x0;
        cpu = 50.0;
        ce  = real'(urange(12, 18));               // slicer_e's centre: its window reaches code 0
        x0  = 2.5 - ce / cpu;
        set_line(b, 0, x0 + 1.0, cpu, 0.12, 0.004);
        // slicer_o's eye 4..8 codes later: its first window is complete, one UI before the
        // slicer_e window that a per-slicer choice would take
        set_line(b, 1, x0 + 2.0 - real'(urange(4, 8)) / cpu, cpu, 0.12, 0.004);
        set_offset(b, 0, 0.0, 0.4);
        set_offset(b, 1, 0.0, 0.4);
        u_lane.skew[b] = unsigned'(urange(0, 3));
      end
      bring_up(urange(0, 15), ok);
      why = check_codes(1.0, cok);
      if (ok) run_mission(16);
      report("case1_pair_rule", ok && cok && mis_errors == 0,
             !ok ? "no link" : (!cok ? why : (mis_errors != 0 ? "word errors" :
             "on all 16 bits slicer_o samples the UI after slicer_e's (never the same UI), codes at eye centres, words equal")));
    endtask

    // review case 2: every code swept once, in order; gaps of 1 to 3 failing codes between eyes
    static task automatic t_case2();
      bit ok, cok;
      string why;
      for (int b = 0; b < 16; b++) begin
        real cpu, x0, h;
        cpu = rrange(45.0, 55.0);
        x0  = 2.0 + rrange(0.0, 1.0);
        h   = (b < 8) ? 0.008 : 0.02;                // crossing regions 1 to 3 codes wide
        set_line(b, 0, x0, cpu, h, 0.003);
        set_line(b, 1, x0 + 1.0 - rrange(-0.04, 0.04), cpu, h, 0.003);
        set_offset(b, 0, 0.0, 0.4);
        set_offset(b, 1, 0.0, 0.4);
        u_lane.skew[b] = unsigned'(urange(0, 3));
      end
      bring_up(urange(0, 15), ok);
      why = check_codes(1.0, cok);
      if (ok) run_mission(16);
      report("case2_every_code_narrow_gap",
             ok && cok && mis_errors == 0 && sweep_steps == 128 && sweep_order_errors == 0 && sweep_code_errors == 0,
             !ok ? "no link" : (sweep_steps != 128 || sweep_order_errors != 0 || sweep_code_errors != 0 ?
             $sformatf("sweep: %0d steps, %0d out of order, %0d words at a wrong code", sweep_steps, sweep_order_errors, sweep_code_errors) :
             (!cok ? why : (mis_errors != 0 ? "word errors" :
             "128 codes swept once in order on both lines; gaps of 1..3 codes kept; codes at eye centres; words equal"))));
    endtask

    // review case 4: the watchdog on the APB clock flags a stopped forwarded clock
    static task automatic t_case4();
      bit ok, pass;
      string why;
      lane_default(3, 1'b0);
      bring_up(urange(0, 15), ok);
      pass = ok;
      why  = ok ? "" : "no link";
      // no false alarm while the clock runs
      if (pass) begin
        wait_words(200);
        read_status();
        if (status[4] || link_err || !status[5]) begin
          pass = 1'b0;
          why  = "watchdog flag set while the forwarded clock runs";
        end
      end
      // stop the forwarded clock in mission
      if (pass) begin
        u_lane.fwd_run = 1'b0;
        repeat (2 * 64 + 16) @(posedge pclk);
        read_status();
        if (!status[4] || status[5] || !link_err) begin
          pass = 1'b0;
          why  = $sformatf("clock stopped in mission: flag %0b, clock seen %0b, link_err %0b", status[4], status[5], link_err);
        end
        u_lane.fwd_run = 1'b1;
        repeat (64) @(posedge pclk);
        wr(ACtrl, 32'h100);
        repeat (16) @(posedge pclk);
        read_status();
        if (pass && (status[4] || !status[5])) begin
          pass = 1'b0;
          why  = "flag not cleared after the clock came back";
        end
      end
      // stop it during training (in DESKEW): time-outs can't run, the watchdog still flags
      if (pass) begin
        bit found;
        wr(ACtrl, 32'h1);
        wait_phase(PhDeskew, 1'b1, found);
        if (!found) begin
          pass = 1'b0;
          why  = "the second training never reached DESKEW";
        end
        wait_words(100);
        u_lane.fwd_run = 1'b0;
        repeat (2 * 64 + 16) @(posedge pclk);
        read_status();
        if (!status[4] || !link_err) begin
          pass = 1'b0;
          why  = "clock stopped in training: no watchdog flag";
        end
        u_lane.fwd_run = 1'b1;
      end
      report("case4_watchdog", pass, pass ?
             "no flag over 200 words of mission; flag and link_err within 144 APB clocks of stopping the forwarded clock, in mission and in DESKEW; cleared once it runs again" : why);
    endtask

    // a time-out in each phase: its limit set below the phase's own length
    static task automatic t_timeout(input int ph, input int limit, input string name);
      bit ok;
      lane_default(3, 1'b0);
      set_latency();
      reset_all(1'b1);
      release_all(urange(0, 15));
      wr(ATimeout + 12'(4 * (ph - 1)), 32'(limit));
      train(ok);
      read_status();
      report(name, !ok && train_error && !dv_seen && st_fail_phase() == ph && st_reason() == int'(RsTimeout) &&
             st_retries() == 1,
             $sformatf("limit %0d words: error flag %0b, failed phase %0d (expected %0d), reason %0d, retries %0d, data-valid %0b",
                       limit, train_error, st_fail_phase(), ph, st_reason(), st_retries(), dv_seen));
    endtask

    // a stalled phase: the TX's sideband answer cut, CAL waits for it until its time-out
    static task automatic t_sideband_cut();
      bit ok;
      lane_default(3, 1'b0);
      set_latency();
      reset_all(1'b1);
      release_all(urange(0, 15));
      cut_ack = 1'b1;
      -> sb_set;
      train(ok);
      read_status();
      report("timeout_sideband_cut", !ok && train_error && st_fail_phase() == int'(PhCal) &&
             st_reason() == int'(RsTimeout) && st_retries() == 1,
             $sformatf("answer wire cut: error flag %0b, failed phase %0d, reason %0d, retries %0d",
                       train_error, st_fail_phase(), st_reason(), st_retries()));
    endtask

    // no complete window on one line: error flag, and that bit's codes are not guessed
    static task automatic t_no_window(input bit all_fail);
      bit ok;
      logic [31:0] fb;
      int bad_bit, l;
      bad_bit = all_fail ? 12 : 5;
      l       = all_fail ? 0 : 1;
      lane_default(3, 1'b0);
      for (int c = 0; c < 128; c++) begin
        u_lane.code_perr[(bad_bit * 2 + l) * 128 + c] = all_fail ? 32768 : 0;
        if (!all_fail) u_lane.code_k[(bad_bit * 2 + l) * 128 + c] = 3;
      end
      bring_up(urange(0, 15), ok);
      rd(AFailBits, fb);
      read_status();
      wait_words(20);
      report(all_fail ? "no_window_all_errors" : "no_window_no_errors",
             !ok && train_error && !dv_seen && fb[bad_bit] && st_fail_phase() == int'(PhDeskew) &&
             st_reason() == int'(RsNoWindow) && code_e[bad_bit] == 0 && code_o[bad_bit] == 0,
             $sformatf("bit %0d line %0d %s: error flag %0b, fail bits %h, phase %0d, reason %0d, its codes %0d/%0d (0: not guessed)",
                       bad_bit, l, all_fail ? "errors at every code" : "no error at any code",
                       train_error, fb[15:0], st_fail_phase(), st_reason(), code_e[bad_bit], code_o[bad_bit]));
    endtask

    // an offset beyond the trim range: error flag
    static task automatic t_offset_range();
      bit ok;
      logic [31:0] fb;
      lane_default(3, 1'b0);
      set_offset(9, 0, 40.0, 0.4);
      bring_up(urange(0, 15), ok);
      rd(AFailBits, fb);
      read_status();
      report("offset_out_of_range", !ok && train_error && fb[9] && st_fail_phase() == int'(PhCal) &&
             st_reason() == int'(RsRange),
             $sformatf("slicer_e of bit 9 at +40 LSB: error flag %0b, fail bits %h, phase %0d, reason %0d",
                       train_error, fb[15:0], st_fail_phase(), st_reason()));
    endtask

    // offset calibration lands within one LSB of the planted offsets (all 32 slicers), with the
    // slicers' noise sig (LSB)
    static task automatic t_offset_cal(input real sig, input string name);
      bit ok, pass;
      real worst;
      int nout;
      string why;
      lane_default(3, 1'b0);
      for (int b = 0; b < 16; b++) begin
        set_offset(b, 0, rrange(-28.0, 28.0), sig);
        set_offset(b, 1, rrange(-28.0, 28.0), sig);
      end
      bring_up(urange(0, 15), ok);
      pass  = ok;
      worst = 0.0;
      nout  = 0;
      why   = ok ? "" : "no link";
      for (int b = 0; b < 16; b++) begin
        logic [31:0] t;
        real re, ro;
        rd(a_trims(b), t);
        re = slicer_off[b][0] - real'(signed_trim(t[5:0]));
        ro = slicer_off[b][1] - real'(signed_trim(t[13:8]));
        if (re < 0.0) re = -re;
        if (ro < 0.0) ro = -ro;
        if (re > 1.0) nout++;
        if (ro > 1.0) nout++;
        if (re > worst) worst = re;
        if (ro > worst) worst = ro;
      end
      if (nout != 0) begin
        pass = 1'b0;
        why  = $sformatf("%0d of 32 trims land more than 1 LSB from the planted offset (noise %.2f LSB), worst %.2f LSB",
                         nout, sig, worst);
      end
      report(name, pass, pass ?
             $sformatf("32 slicers, offsets in +-28 LSB, noise %.2f LSB: worst residue %.2f LSB", sig, worst) : why);
    endtask

    // bad APB accesses: PSLVERR, and nothing changes
    static task automatic t_apb_bad();
      bit ok, pass;
      logic [31:0] val_pre [48];
      logic [31:0] val_post [48];
      logic [11:0] good [48];
      logic [11:0] bad_wr [12];
      logic [11:0] bad_rd [6];
      int n, nerr;
      string why;
      lane_default(3, 1'b0);
      bring_up(urange(0, 15), ok);
      pass = ok;
      why  = ok ? "" : "no link";
      n = 0;
      good[n++] = ACtrl; good[n++] = ASweep; good[n++] = AStatus; good[n++] = ATrainWords;
      for (int p = 0; p < 6; p++) good[n++] = ATimeout + 12'(4 * p);
      for (int b = 0; b < 16; b += 5) begin
        good[n++] = a_codes(b); good[n++] = a_trims(b); good[n++] = a_errcnt(b);
      end
      bad_wr = '{12'h018, 12'h0fc, 12'h10c, 12'h1fc, 12'h200, 12'hffc, 12'h002, 12'h106,
                 12'h004, 12'h008, 12'h00c, 12'h108};
      bad_rd = '{12'h018, 12'h03c, 12'h10c, 12'h200, 12'h801, 12'hffc};
      for (int i = 0; i < n; i++) rd(good[i], val_pre[i]);
      nerr = 0;
      foreach (bad_wr[i]) begin
        bit e;
        apb_write(bad_wr[i], 32'hffff_ffff, e);
        if (!e) begin
          nerr++;
          why = $sformatf("write to %h: no PSLVERR", bad_wr[i]);
        end
      end
      foreach (bad_rd[i]) begin
        bit e;
        logic [31:0] d;
        apb_read(bad_rd[i], d, e);
        if (!e || d != 0) begin
          nerr++;
          why = $sformatf("read of %h: PSLVERR %0b, data %h", bad_rd[i], e, d);
        end
      end
      wait_words(100);
      for (int i = 0; i < n; i++) begin
        rd(good[i], val_post[i]);
        if (val_post[i] != val_pre[i]) begin
          nerr++;
          why = $sformatf("register %h changed from %h to %h", good[i], val_pre[i], val_post[i]);
        end
      end
      read_status();
      if (!status[2]) begin
        nerr++;
        why = "the link dropped";
      end
      pass = pass && nerr == 0;
      report("apb_bad_access", pass, pass ?
             "12 bad writes (unmapped, misaligned, read-only) and 6 bad reads: PSLVERR each, data 0, no register or link change" : why);
    endtask

    // register override of codes and trims
    static task automatic t_apb_override();
      bit ok, pass;
      logic [31:0] v;
      logic [6:0] te, to;
      logic [5:0] se, so;
      string why;
      lane_default(3, 1'b0);
      bring_up(urange(0, 15), ok);
      pass = ok;
      why  = ok ? "" : "no link";
      if (pass) begin
        // every bit's override set to its trained codes, bit 3's to 40 (e) and 45 (o)
        for (int b = 0; b < 16; b++) begin
          rd(a_codes(b), v);
          if (b == 3) begin
            te = v[6:0];
            to = v[14:8];
            wr(a_codes(b), {17'd0, 7'd45, 1'b0, 7'd40});
          end else begin
            wr(a_codes(b), v);
          end
        end
        wr(ACtrl, 32'h4);
        wait_words(40);
        rd(a_codes(3), v);
        if (code_e[3] != 7'd40 || code_o[3] != 7'd45 || v[6:0] != 7'd40 || v[14:8] != 7'd45) begin
          pass = 1'b0;
          why  = $sformatf("code override: lane sees %0d/%0d, register reads %0d/%0d", code_e[3], code_o[3], v[6:0], v[14:8]);
        end
        wr(ACtrl, 32'h0);
        wait_words(40);
        if (pass && (code_e[3] != te || code_o[3] != to)) begin
          pass = 1'b0;
          why  = "trained codes not back after the override was cleared";
        end
      end
      if (pass) begin
        for (int b = 0; b < 16; b++) begin
          rd(a_trims(b), v);
          if (b == 6) begin
            se = v[5:0];
            so = v[13:8];
            wr(a_trims(b), {18'd0, 6'h25, 2'b00, 6'h0a});
          end else begin
            wr(a_trims(b), v);
          end
        end
        wr(ACtrl, 32'h8);
        wait_words(40);
        rd(a_trims(6), v);
        if (trim_e[6] != 6'h0a || trim_o[6] != 6'h25 || v[5:0] != 6'h0a || v[13:8] != 6'h25) begin
          pass = 1'b0;
          why  = $sformatf("trim override: lane sees %h/%h, register reads %h/%h", trim_e[6], trim_o[6], v[5:0], v[13:8]);
        end
        wr(ACtrl, 32'h0);
        wait_words(40);
        if (pass && (trim_e[6] != se || trim_o[6] != so)) begin
          pass = 1'b0;
          why  = "calibrated trims not back after the override was cleared";
        end
      end
      report("apb_override_codes_trims", pass, pass ?
             "bit 3 codes 40/45 and bit 6 trims 0a/25 by override: the lane sees them, the registers read them, cleared: trained values back" : why);
    endtask

    // errors during CHECK: the check fails, counts them, and the retry links
    static task automatic t_check_retry();
      bit ok;
      logic [31:0] ec;
      lane_default(3, 1'b0);
      set_latency();
      reset_all(1'b1);
      release_all(urange(0, 15));
      fork
        train(ok);
        begin
          bit found;
          wait_phase(PhCheck, 1'b1, found);
          u_lane.inject[11] = 3000;            // 4.6 % of bit 11's decisions wrong
          wait_phase(PhCheck, 1'b0, found);
          u_lane.inject[11] = 0;
        end
      join
      if (ok) run_mission(16);
      rd(a_errcnt(11), ec);
      read_status();
      report("check_errors_retry", ok && st_retries() == 1 && ec[15:0] != 0 && mis_errors == 0,
             $sformatf("errors on bit 11 during CHECK: link %0b after %0d retry, bit 11 error count %0d, word errors %0d",
                       ok, st_retries(), ec[15:0], mis_errors));
    endtask

    // re-centre: every eye moves by 6 codes after training; the re-centre sweep follows it
    static task automatic t_recentre();
      bit ok, ok2, cok;
      string why;
      for (int b = 0; b < 16; b++) begin
        real cpu, x0, duty;
        cpu  = rrange(45.0, 55.0);
        x0   = 2.0 + rrange(0.0, 1.0);
        duty = rrange(-0.04, 0.04);
        set_line(b, 0, x0, cpu, 0.12, 0.004);
        set_line(b, 1, x0 + 1.0 - duty, cpu, 0.12, 0.004);
        set_offset(b, 0, 0.0, 0.4);
        set_offset(b, 1, 0.0, 0.4);
        u_lane.skew[b] = unsigned'(urange(0, 3));
      end
      bring_up(urange(0, 15), ok);
      if (ok) run_mission(8);
      // drift: the eyes come 6 codes later
      for (int b = 0; b < 16; b++) begin
        for (int l = 0; l < 2; l++) begin
          set_line(b, l, line_x0[b][l] - 6.0 / line_cpu[b][l], line_cpu[b][l], 0.12, 0.004);
        end
      end
      wr(ACtrl, 32'h2);
      ok2 = 1'b0;
      if (ok) begin
        int words;
        words = 0;
        while (u_rx.u_seq.dv_q && words < run_limit_words) begin
          wait_words(1);
          words++;
        end
        wait_words(2);
        dv_seen = 1'b0;
        words = 0;
        while (!dv_seen && !train_error && words < run_limit_words) begin
          wait_words(1);
          words++;
        end
        if (words >= run_limit_words) $fatal(1, "link_tb: re-centre ran past %0d words", run_limit_words);
        ok2 = dv_seen && !train_error;
      end
      why = check_codes(1.0, cok);
      if (ok2) run_mission(16);
      report("recentre", ok && ok2 && cok && mis_errors == 0 && sweep_steps == 128 + 81,
             !ok ? "no link" : (!ok2 ? "no link after the re-centre" : (!cok ? why :
             (mis_errors != 0 ? "word errors" : (sweep_steps != 128 + 81 ? $sformatf("%0d steps swept", sweep_steps) :
             "eyes moved 6 codes: an 81-code sweep around each code re-centred every line within one code; words equal")))));
    endtask

    // DR-10: a training on the default lane with random phases; every change of a bit's codes and
    // trims reaches the lane on a rising edge of that bit's own word clock, no code moves by more
    // than 8 at once, every decision counted in the sweep was made at its step's codes, every word
    // offset_cal counted at its step's trims
    static task automatic t_dr10();
      bit ok;
      lane_default(7, 1'b0);
      bring_up(urange(0, 15), ok);
      if (ok) run_mission(16);
      report("dr10_codes_on_bit_clock",
             ok && mis_errors == 0 && retime_errors == 0 && step_errors == 0 && sweep_code_errors == 0 &&
             cal_trim_errors == 0,
             $sformatf("link %0b, word errors %0d; changes off the bit's clock edge %0d, steps over 8 codes %0d, swept decisions at another code %0d, calibration words at another trim %0d",
                       ok, mis_errors, retime_errors, step_errors, sweep_code_errors, cal_trim_errors));
    endtask

    // The elastic buffers under real phase movement: each bit's word clock moves with its e line's
    // delay (1446 ps over the 127 codes, the deskew's range at slow, its header). After training
    // (the buffers restarted once the deskew's codes arrived, checked here), the lane is made one
    // whose decisions can't be wrong at any code (each line's k at its trained code everywhere,
    // perr 0), and the codes of all 16 bits are walked by override over the whole range, 0 to 127
    // and back, in steps of 8, while mission words flow: a slip or a corrupted word of an elastic
    // buffer shows as a word error or a lost word.
    static task automatic t_eb_walk();
      bit ok, pass, restart_ok;
      int nwords;
      string why;
      int targets [4] = '{0, 127, 0, -1};
      lane_default(3, 1'b1);
      for (int i = 0; i < 32; i++) begin
        for (int c = 0; c < 128; c++) u_lane.code_delay[i * 128 + c] = unsigned'((1446 * c + 63) / 127);
      end
      u_lane.have_delay = 1'b1;
      bring_up(urange(0, 15), ok);
      restart_ok = ok && t_eb_restart > t_code_change;
      pass = ok && restart_ok;
      why  = !ok ? "no link" : (!restart_ok ? "the codes moved after the last elastic-buffer restart" : "");
      if (pass) begin
        logic [31:0] v;
        logic [15:0][6:0] te, to;
        for (int b = 0; b < 16; b++) begin
          te[b] = code_e[b];
          to[b] = code_o[b];
          for (int c = 0; c < 128; c++) begin
            u_lane.code_k[(b * 2) * 128 + c]        = u_lane.code_k[(b * 2) * 128 + int'(te[b])];
            u_lane.code_k[(b * 2 + 1) * 128 + c]    = u_lane.code_k[(b * 2 + 1) * 128 + int'(to[b])];
            u_lane.code_perr[(b * 2) * 128 + c]     = 0;
            u_lane.code_perr[(b * 2 + 1) * 128 + c] = 0;
          end
        end
        run_mission(16);
        nwords = mis_words;
        foreach (targets[i]) begin
          for (int b = 0; b < 16; b++) begin
            if (targets[i] < 0) v = {17'd0, to[b], 1'b0, te[b]};
            else v = {17'd0, 7'(targets[i]), 1'b0, 7'(targets[i])};
            wr(a_codes(b), v);
          end
          wr(ACtrl, 32'h4);
          wait_words(80);     // 127 codes at 8 a transfer of about 3 words
          for (int b = 0; b < 16; b++) begin
            logic [6:0] want;
            want = (targets[i] < 0) ? te[b] : 7'(targets[i]);
            if (code_e[b] != want || code_o[b] != ((targets[i] < 0) ? to[b] : want)) begin
              pass = 1'b0;
              why  = $sformatf("bit %0d: codes %0d/%0d not at the walk's target", b, code_e[b], code_o[b]);
            end
          end
        end
        wr(ACtrl, 32'h0);
        run_mission(16);
        nwords = mis_words - nwords;
        if (pass && (mis_errors != 0 || nwords < 4 * 80 + 16 - 8)) begin
          pass = 1'b0;
          why  = $sformatf("%0d word errors, %0d words received during the walks", mis_errors, nwords);
        end
      end
      report("eb_code_walk", pass, pass ?
             $sformatf("buffers restarted after the deskew's codes arrived; codes of all 16 bits walked 0, 127, 0 and back (word clocks moved up to 1446 ps): %0d words on each bit, all equal, none lost",
                       nwords) : why);
    endtask

    // A late sideband answer: the TX's answer to the first CmdPrbs is held back until PATTERN has
    // timed out and the retry's CmdIdle has gone out, then arrives, just before the answer to
    // that CmdIdle. The RX must wait for the answer that names CmdIdle.
    static task automatic t_late_answer();
      bit ok, found;
      longint t_leave;
      int words;
      lane_default(3, 1'b0);
      set_latency();
      reset_all(1'b1);
      release_all(urange(0, 15));
      late_mode = 1'b1;
      -> sb_set;
      late_hold = 1'b1;
      t_leave   = 0;
      fork
        train(ok);
        begin
          // the retry waits for its CmdIdle answer
          words = 0;
          while (!(int'(u_rx.u_seq.st_q) == 2 && u_rx.u_seq.retries_q == 2'd1) && words < run_limit_words) begin
            wait_words(1);
            words++;
          end
          wait_words(8);       // the CmdIdle answer has come from TX and waits behind the held one
          late_release = 1'b1;
          // when the RX stops waiting
          words = 0;
          while (int'(u_rx.u_seq.st_q) == 2 && words < 200) begin
            @(posedge rx_clk);
            words++;
          end
          t_leave = $time;
        end
      join
      read_status();
      report("sideband_late_answer",
             ok && st_retries() == 1 && t_idle_sent != 0 && t_leave > t_idle_sent,
             $sformatf("answer to CmdPrbs held past PATTERN's time-out, sent just before the retry's CmdIdle answer: link %0b, retries %0d, RX took the CmdIdle answer %0s",
                       ok, st_retries(), (t_idle_sent != 0 && t_leave > t_idle_sent) ? "(not the late one)" : "NOT: it took the late answer"));
    endtask

    // TL-1: a cold deskew passes no edge above code 96, so every bit's word clock stops when its
    // e code goes above 96. Training ends with every bit trained below 97 and named in LOST_BITS.
    static task automatic t_tl1_below();
      bit ok, cok;
      int high;
      logic [31:0] lb;
      string why;
      lane_default(3, 1'b1);
      set_latency();
      reset_all(1'b1);
      for (int b = 0; b < 16; b++) u_lane.stop_above[b] = 96;
      release_all(urange(0, 15));
      train(ok);
      rd(ALostBits, lb);
      why  = check_codes(1.0, cok);
      high = 0;
      for (int b = 0; b < 16; b++) if (code_e[b] > 7'd96 || code_o[b] > 7'd96) high++;
      if (ok) run_mission(16);
      report("tl1_clock_stop_trained_below",
             ok && cok && high == 0 && lb[15:0] == 16'hffff && mis_errors == 0 && retime_errors == 0 &&
             step_errors == 0,
             !ok ? "no link" : (!cok ? why : (high != 0 ? $sformatf("%0d bits trained above code 96", high) :
             (lb[15:0] != 16'hffff ? $sformatf("LOST_BITS %h", lb[15:0]) :
             (mis_errors != 0 || retime_errors != 0 || step_errors != 0 ?
             $sformatf("word errors %0d, changes off the clock edge %0d, steps over 8 codes %0d", mis_errors, retime_errors, step_errors) :
             "word clocks stop above code 96 on all 16 bits: every bit trained below it at an eye centre, LOST_BITS ffff, words equal")))));
    endtask

    // TL-1: bit 6 has no window below code 97 and its word clock stops above 96. Training ends
    // with bit 6 named, its codes back at 0 and its clock running; once the lane is warm again a
    // new training links, without a chip reset.
    static task automatic t_tl1_named();
      bit ok, ok2, cok, named;
      int bad;
      logic [31:0] fb, lb;
      string why, cold;
      bad = 6;
      lane_default(3, 1'b1);
      for (int l = 0; l < 2; l++) begin
        for (int c = 0; c <= 96; c++) u_lane.code_perr[(bad * 2 + l) * 128 + c] = 32768;
      end
      set_latency();
      reset_all(1'b1);
      for (int b = 0; b < 16; b++) u_lane.stop_above[b] = 96;
      release_all(urange(0, 15));
      train(ok);
      rd(AFailBits, fb);
      rd(ALostBits, lb);
      read_status();
      wait_words(4);
      named = !ok && train_error && fb[bad] && lb[bad] && st_fail_phase() == int'(PhDeskew) &&
              st_reason() == int'(RsNoWindow) && code_e[bad] == 0 && code_o[bad] == 0 && clock_runs(bad);
      cold = $sformatf("cold: error flag %0b, fail bits %h, lost bits %h, phase %0d, reason %0d, bit %0d codes %0d/%0d, its clock %s",
                       train_error, fb[15:0], lb[15:0], st_fail_phase(), st_reason(), bad, code_e[bad],
                       code_o[bad], clock_runs(bad) ? "running" : "stopped");
      why  = cold;
      // warm again, bit 6's lane restored
      set_line(bad, 0, line_x0[bad][0], line_cpu[bad][0], 0.12, 0.004);
      set_line(bad, 1, line_x0[bad][1], line_cpu[bad][1], 0.12, 0.004);
      for (int b = 0; b < 16; b++) u_lane.stop_above[b] = 127;
      ok2 = 1'b0;
      cok = 1'b0;
      if (named) begin
        retrain(ok2);
        why = ok2 ? check_codes(1.0, cok) : "warm again: no link without a chip reset";
        if (ok2) begin
          run_mission(16);
          rd(ALostBits, lb);
          if (cok && lb[15:0] != 0) begin
            cok = 1'b0;
            why = $sformatf("warm again: LOST_BITS %h, not 0", lb[15:0]);
          end
        end
      end
      report("tl1_clock_stop_named", named && ok2 && cok && mis_errors == 0 && retime_errors == 0,
             !named ? why : (!ok2 || !cok ? why : (mis_errors != 0 || retime_errors != 0 ?
             $sformatf("word errors %0d, changes off the clock edge %0d", mis_errors, retime_errors) :
             $sformatf("%s; warm again: a new training linked without a chip reset, LOST_BITS 0, words equal", cold))));
    endtask

    // TL-1 in mission: bit 4 trained hot near code 100; the lane cools (no edge above code 96), its
    // clock stops at once and its codes go to 0; a re-centre ends with bit 4 named, codes 0;
    // warm again, a new training links without a chip reset.
    static task automatic t_tl1_recentre();
      bit ok, ok_hot, ok2, cok, named, parked;
      int hot, words, err0;
      logic [31:0] fb, lb;
      string why;
      hot = 4;
      lane_default(3, 1'b1);
      set_line(hot, 0, 2.5, 50.0, 0.12, 0.004);
      set_line(hot, 1, 3.48, 50.0, 0.12, 0.004);
      for (int l = 0; l < 2; l++) begin
        for (int c = 0; c <= 70; c++) u_lane.code_perr[(hot * 2 + l) * 128 + c] = 32768;
      end
      bring_up(urange(0, 15), ok);
      ok_hot = ok && code_e[hot] > 7'd96;
      why = $sformatf("hot: link %0b, bit %0d codes %0d/%0d (expected above 96)", ok, hot, code_e[hot], code_o[hot]);
      named  = 1'b0;
      parked = 1'b0;
      if (ok_hot) begin
        run_mission(8);
        for (int b = 0; b < 16; b++) u_lane.stop_above[b] = 96;
        wait_words(20);
        parked = code_e[hot] == 0 && code_o[hot] == 0 && clock_runs(hot);
        why = $sformatf("cooled in mission: bit %0d codes %0d/%0d, its clock %s", hot, code_e[hot], code_o[hot],
                        clock_runs(hot) ? "running" : "stopped");
        wr(ACtrl, 32'h2);
        words = 0;
        while (u_rx.u_seq.dv_q && words < run_limit_words) begin
          wait_words(1);
          words++;
        end
        wait_words(2);
        dv_seen = 1'b0;
        words = 0;
        while (!dv_seen && !train_error && words < 2 * run_limit_words) begin
          wait_words(1);
          words++;
        end
        if (words >= 2 * run_limit_words) $fatal(1, "link_tb: re-centre ran past %0d words", 2 * run_limit_words);
        rd(AFailBits, fb);
        rd(ALostBits, lb);
        read_status();
        wait_words(4);
        named = parked && train_error && fb[hot] && lb[hot] && st_fail_phase() == int'(PhDeskew) &&
                st_reason() == int'(RsNoWindow) && code_e[hot] == 0 && code_o[hot] == 0 && clock_runs(hot);
        if (parked) begin
          why = $sformatf("re-centre when cold: error flag %0b, fail bits %h, lost bits %h, phase %0d, reason %0d, bit %0d codes %0d/%0d, its clock %s",
                          train_error, fb[15:0], lb[15:0], st_fail_phase(), st_reason(), hot, code_e[hot],
                          code_o[hot], clock_runs(hot) ? "running" : "stopped");
        end
      end
      ok2 = 1'b0;
      cok = 1'b0;
      if (named) begin
        for (int b = 0; b < 16; b++) u_lane.stop_above[b] = 127;
        err0 = mis_errors;
        retrain(ok2);
        if (ok2) begin
          why = check_codes(1.0, cok);
          run_mission(16);
          rd(ALostBits, lb);
          if (cok && mis_errors != err0) begin
            cok = 1'b0;
            why = "word errors after the warm training";
          end else if (cok && lb[15:0] != 0) begin
            cok = 1'b0;
            why = $sformatf("warm again: LOST_BITS %h, not 0", lb[15:0]);
          end
        end else begin
          why = "warm again: no link without a chip reset";
        end
      end
      report("tl1_recentre_clock_stop", ok_hot && parked && named && ok2 && cok && retime_errors == 0,
             !(ok_hot && parked && named && ok2 && cok) ? why : (retime_errors != 0 ?
             $sformatf("%0d changes off the clock edge", retime_errors) :
             "trained hot at codes above 96; cooled in mission: clock stopped, codes forced to 0; the re-centre named the bit (reason no window, LOST_BITS), codes 0, clock running; warm again: linked without a chip reset, LOST_BITS 0"));
    endtask

    // TL-2: a deskew range of 869 ps (73.1 codes a UI) and windows of about 0.93 UI: the failing
    // region planted at 20 phases across one UI (two trainings of 16 bits); every bit trains
    // within one code of an eye centre, slicer_o one UI after slicer_e
    static task automatic t_tl2();
      bit pass;
      real cpu, worst;
      string why;
      cpu  = 127.0 * 500.0 / 869.0;
      pass = 1'b1;
      why  = "";
      incomplete_seen = 0;
      worst = 0.0;
      for (int n = 0; n < 2; n++) begin
        bit ok, cok;
        string w;
        for (int b = 0; b < 16; b++) begin
          int p;
          real x0;
          p  = (n == 0) ? b : (16 + b) % 20;
          x0 = 2.0 + real'(p) / 20.0;
          set_line(b, 0, x0, cpu, 0.03, 0.004);
          set_line(b, 1, x0 + 1.0 - rrange(-0.03, 0.03), cpu, 0.03, 0.004);
          set_offset(b, 0, 0.0, 0.4);
          set_offset(b, 1, 0.0, 0.4);
          u_lane.skew[b] = unsigned'(urange(0, 3));
          end
        incomplete_seen += incomplete_bits();
      bring_up(urange(0, 15), ok);
        w = check_codes(1.0, cok);
        for (int b = 0; b < 16; b++) begin
          real de, dd;
          de = centre_dist(b, 0, int'(code_e[b]));
          dd = centre_dist(b, 1, int'(code_o[b]));
          if (de > worst) worst = de;
          if (dd > worst) worst = dd;
        end
        if (ok) run_mission(16);
        if (!ok || !cok || mis_errors != 0) begin
          pass = 1'b0;
          why  = !ok ? $sformatf("training %0d: no link", n) : (!cok ? $sformatf("training %0d: %s", n, w) :
                 $sformatf("training %0d: %0d word errors", n, mis_errors));
        end
      end
      if (pass) begin
        why = $sformatf("869 ps range, 20 phases: every bit trained, codes at most %.2f code from an eye centre, pair rule kept, words equal; %0d of 32 bits had a line with no complete window",
                        worst, incomplete_seen);
      end
      report("tl2_cut_window_20_phases", pass, why);
    endtask

    static task automatic run_tests();
      if (want("dr1_tx_offsets"))                t_dr1();
      if (want("dr3_random_phases"))             t_dr3();
      if (want("dr5_centre_at_code0"))           t_dr5(1'b0);
      if (want("dr5_centre_at_last_code"))       t_dr5(1'b1);
      if (want("dr9_case3_first_mission_word"))  t_dr9();
      if (want("case1_pair_rule"))               t_case1();
      if (want("case2_every_code_narrow_gap"))   t_case2();
      if (want("case4_watchdog"))                t_case4();
      if (want("timeout_cal"))                   t_timeout(int'(PhCal), 40, "timeout_cal");
      if (want("timeout_pattern"))               t_timeout(int'(PhPattern), 4, "timeout_pattern");
      if (want("timeout_deskew"))                t_timeout(int'(PhDeskew), 400, "timeout_deskew");
      if (want("timeout_align"))                 t_timeout(int'(PhAlign), 4, "timeout_align");
      if (want("timeout_check"))                 t_timeout(int'(PhCheck), 6, "timeout_check");
      if (want("timeout_end"))                   t_timeout(int'(PhEnd), 2, "timeout_end");
      if (want("timeout_sideband_cut"))          t_sideband_cut();
      if (want("no_window_no_errors"))           t_no_window(1'b0);
      if (want("no_window_all_errors"))          t_no_window(1'b1);
      if (want("offset_out_of_range"))           t_offset_range();
      if (want("offset_cal_within_1lsb"))        t_offset_cal(0.4, "offset_cal_within_1lsb");
      if (want("offset_cal_quiet_within_1lsb"))  t_offset_cal(0.05, "offset_cal_quiet_within_1lsb");
      if (want("apb_bad_access"))                t_apb_bad();
      if (want("apb_override_codes_trims"))      t_apb_override();
      if (want("check_errors_retry"))            t_check_retry();
      if (want("recentre"))                      t_recentre();
      if (want("dr10_codes_on_bit_clock"))       t_dr10();
      if (want("eb_code_walk"))                  t_eb_walk();
      if (want("sideband_late_answer"))          t_late_answer();
      if (want("tl1_clock_stop_trained_below"))  t_tl1_below();
      if (want("tl1_clock_stop_named"))          t_tl1_named();
      if (want("tl1_recentre_clock_stop"))       t_tl1_recentre();
      if (want("tl2_cut_window_20_phases"))      t_tl2();
    endtask

    // ---------------------------------------------------------------------------------------------
    // The training harness
    // ---------------------------------------------------------------------------------------------
    static task automatic run_harness(input int seed);
      string f;
      bit ok;
      logic [31:0] tw;
      trng = 64'h2545_f491_4f6c_dd1d ^ longint'(seed) * 64'h9e37_79b9;
      if (trng == 0) trng = 1;
      if ($value$plusargs("trace=%s", f)) begin
        fd_trace = $fopen(f, "w");
        if (fd_trace == 0) $fatal(1, "link_tb: cannot write %s", f);
        $fwrite(fd_trace, "bit,line,code,errors,decisions\n");
      end
      if ($value$plusargs("cal_trace=%s", f)) begin
        fd_cal = $fopen(f, "w");
        if (fd_cal == 0) $fatal(1, "link_tb: cannot write %s", f);
        $fwrite(fd_cal, "bit,line,step,trim,ones,decisions\n");
      end
      for (int b = 0; b < 16; b++) u_lane.skew[b] = u_lane.skew[b] % 16;
      bring_up(urange(0, 15), ok);
      repeat (16) @(posedge pclk);   // the status copy is a few clocks old: let it catch up
      rd(ATrainWords, tw);
      if (!ok) begin
        // on the error flag the count stops there; report it as the words up to the flag
        tw = 32'(u_rx.u_seq.twords_q);
      end
      $display("train_word_clocks = %0d", tw[15:0]);
      $display("train_error = %0d", train_error ? 1 : 0);
      for (int b = 0; b < 16; b++) begin
        $display("bit %0d code_e %0d code_o %0d trim_e %0d trim_o %0d", b, code_e[b], code_o[b],
                 trim_e[b], trim_o[b]);
      end
      if (fd_trace != 0) $fclose(fd_trace);
      if (fd_cal != 0) $fclose(fd_cal);
    endtask

  endclass

  // ---------------------------------------------------------------------------------------------
  initial begin
    string dir;
    int seed;
    #1;   // the stand-in reads its tables first
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if ($value$plusargs("lane_dir=%s", dir)) begin
      Bench::run_harness(seed);
    end else begin
      if (!$value$plusargs("only=%s", only)) only = "";
      trng = trng ^ longint'(seed);
      Bench::run_tests();
      $display("tests = %0d", n_tests);
      $display("failures = %0d", n_fail);
      $display("known_misses = %0d", n_known);
    end
    if (u_lane.causality_errors != 0) $fatal(1, "lane_standin: %0d decisions of bits not yet sent", u_lane.causality_errors);
    $finish;
  end

endmodule
