// ashwire shared constants and types

`timescale 1ns / 1ps

package ashwire_pkg;

  // ---- words on the 16 data bits (bit 0 of a word leaves first) ----
  localparam logic [15:0] MarkerWord = 16'hff00;  // frame marker: its 16 rotations are distinct
  localparam logic [15:0] EndWord    = 16'h00ff;  // ends training; the next word is mission data
  localparam logic [15:0] ClockWord  = 16'h5555;  // the clock lane: 10101010, d0 = 1 first
  localparam int unsigned FrameWords = 8;         // a marker and 7 PRBS7 words
  localparam int unsigned MaxWordDelay = 5;       // word alignment: the longest delay of a bit, words

  // ---- sideband commands, RX to TX: a high pulse of (code + 1) * SbUnit RX word clocks ----
  localparam int unsigned SbUnit   = 4;
  localparam logic [1:0]  CmdIdle   = 2'd0;  // data bits idle (no line current)
  localparam logic [1:0]  CmdPrbs   = 2'd1;  // PRBS7 on all 16 bits, same word cycle, no markers
  localparam logic [1:0]  CmdFrames = 2'd2;  // frames: MarkerWord, then 7 PRBS7 words
  localparam logic [1:0]  CmdEnd    = 2'd3;  // EndWord in the next marker slot, then mission data
  // TX to RX: the answer to a command is a high pulse of the same length (it names its command)

  // a pulse of len clocks (measured in the receiving clock, the same frequency as the sender's,
  // so off by at most one clock): its code, decided halfway between the nominal lengths
  function automatic logic [1:0] sb_decode(input logic [4:0] len);
    if (32'(len) < SbUnit + SbUnit / 2)     return CmdIdle;    // nominal 1 unit
    if (32'(len) < 2 * SbUnit + SbUnit / 2) return CmdPrbs;    // nominal 2 units
    if (32'(len) < 3 * SbUnit + SbUnit / 2) return CmdFrames;  // nominal 3 units
    return CmdEnd;                                             // nominal 4 units
  endfunction

  // ---- training phases (status, time-out registers) ----
  localparam logic [2:0] PhOff     = 3'd0;
  localparam logic [2:0] PhCal     = 3'd1;
  localparam logic [2:0] PhPattern = 3'd2;
  localparam logic [2:0] PhDeskew  = 3'd3;
  localparam logic [2:0] PhAlign   = 3'd4;
  localparam logic [2:0] PhCheck   = 3'd5;
  localparam logic [2:0] PhEnd     = 3'd6;
  localparam logic [2:0] PhDone    = 3'd7;

  // ---- failure reasons ----
  localparam logic [2:0] RsNone     = 3'd0;
  localparam logic [2:0] RsTimeout  = 3'd1;  // the phase's time-out expired
  localparam logic [2:0] RsRange    = 3'd2;  // offset calibration: offset beyond the trim range
  localparam logic [2:0] RsNoWindow = 3'd3;  // deskew: no pair of complete windows
  localparam logic [2:0] RsSpread   = 3'd4;  // align: markers more than 3 words apart
  localparam logic [2:0] RsCheck    = 3'd5;  // check: a marker missing or a PRBS7 error
  localparam logic [2:0] RsEnd      = 3'd6;  // end: the bits disagree on the end marker

  // ---- register settings, APB clock to RX word clock (snapshot_cdc) ----
  typedef struct packed {
    logic [1:0]        start_cnt;     // counts start requests (a change is a request)
    logic [1:0]        recentre_cnt;  // counts re-centre requests
    logic              code_ovr;      // deskew codes from the per-bit override registers (outside a sweep)
    logic              trim_ovr;      // slicer trims from the per-bit override registers (outside calibration)
    logic [6:0]        min_width;     // narrowest window counted, codes
    logic [5:0]        span;          // re-centre: codes swept on each side of the trained code
    logic [7:0]        ui2;           // cut windows: the UI in half codes when no line measures it (0: none)
    logic [5:0][11:0]  timeout;       // per phase CAL..END, words
  } cfg_t;

  // ---- status, RX word clock to APB clock (snapshot_cdc) ----
  typedef struct packed {
    logic              busy;
    logic              rx_ready;
    logic              data_valid;
    logic              train_error;
    logic [2:0]        phase;
    logic [2:0]        fail_phase;
    logic [2:0]        reason;
    logic [1:0]        retries;
    logic [15:0]       train_words;
    logic [15:0]       fail_bits;
    logic [15:0]       lost_bits;     // bits whose word clock went missing since the last request
  } st_t;

  // ---- deskew: the state of one line's window tracking (window_track), relative codes ----
  // A line's errors at a swept code: the PRBS7 checker's error count over the step's counted
  // words (64 decisions of the line; one wrong decision gives up to three errors), saturating at
  // 31, the mean count at an error probability of about 0.35 (win_code compares such counts).
  localparam int unsigned SweepErrW = 5;
  localparam logic [SweepErrW-1:0] SweepErrMax = '1;

  typedef struct packed {
    logic       in_run;      // a passing run is open
    logic       qual;        // it has reached the narrowest width
    logic [6:0] run_a;       // its first code
    logic [SweepErrW-1:0] ecnt;  // error count of the latest failing code (before run_a in a run)
    logic       have_last;   // a qualifying run has ended
    logic [6:0] last_end;    // its last code
    logic       pend;        // a complete window waits for the end of its following region
    logic [6:0] pb;          // its last code
    logic [7:0] pc2;         // its doubled centre
    logic       pup;         // its code is the upper of two middle codes (win_code)
    logic [7:0] pmlo2;       // the doubled middle of the failing region before it
    logic       fv;          // the latest finished window: valid
    logic [7:0] fc2;         //   doubled centre
    logic       fup;         //   the upper of two middle codes
    logic [7:0] fmlo2;       //   doubled middles of the failing regions before and after it
    logic [7:0] fmhi2;
    logic       hv;          // re-centre: the complete window holding the trained code, valid
    logic [6:0] hc;          //   its code (win_code)
    logic       lcut;        // the first qualifying run started at code 0
    logic [SweepErrW-1:0] ef;  // error count of the first failing code after the latest qualifying run
    logic       rv;          // the first complete failing region: seen
    logic       rcut;        //   the window below it is cut by code 0
    logic [7:0] rm2;         //   its doubled middle
    logic       rup;         //   a window next to it takes the upper of two middle codes
    logic       ronly;       //   no later failing region has completed
    logic       ab;          //   the run after it was still open at the span's end (window above cut)
  } line_st_t;

  // The code of a window [a, b] from its doubled centre c2 = a + b: the centre itself when the
  // window holds an odd number of codes; with an even number, of the two middle codes the one
  // towards the window's more open edge: the upper one (up) when the failing code after b had
  // fewer errors than the failing code before a (its error probability is lower, so the eye's
  // edge lies further out on that side), else the lower one (also on equal counts).
  function automatic logic [6:0] win_code(input logic [7:0] c2, input logic up);
    return c2[7:1] + {6'd0, c2[0] & up};
  endfunction

  // The code nearest a centre given in quarter codes (c4 = 4 x centre); a centre exactly between
  // two codes takes the upper one when up, as win_code does.
  function automatic logic [6:0] quarter_code(input logic [8:0] c4, input logic up);
    logic [6:0] below;
    below = c4[8:2];
    if (c4[1:0] == 2'd2) return below + {6'd0, up};
    return below + {6'd0, c4[1]};
  endfunction

  // ---- a per-bit register access, APB clock to RX word clock (reqack_cdc); 16-bit answer ----
  localparam logic [1:0] BrCodes  = 2'd0;   // CODES: [6:0] e, [14:8] o
  localparam logic [1:0] BrTrims  = 2'd1;   // TRIMS: [5:0] e, [13:8] o
  localparam logic [1:0] BrErrcnt = 2'd2;   // ERRCNT (read only)
  typedef struct packed {
    logic              wr;            // write (CODES, TRIMS: the override registers)
    logic [1:0]        sel;
    logic [3:0]        bidx;          // the bit
    logic [13:0]       wdata;         // {o, e} fields, as in the register
  } breq_t;

endpackage
