// ashwire_pkg: constants shared by the TX and RX logic of the ashwire data slice.
//
// The training words and the sideband's command codes; the phase and reason codes that the
// training sequencer reports in its status register (the logic description lists them).

`timescale 1ns / 1ps

package ashwire_pkg;

  // ---- words on the 16 data bits (bit 0 of a word leaves first) ----
  localparam logic [15:0] MarkerWord = 16'hff00;  // frame marker: its 16 rotations are distinct
  localparam logic [15:0] EndWord    = 16'h00ff;  // ends training; the next word is mission data
  localparam logic [15:0] ClockWord  = 16'h5555;  // the clock lane: 10101010, d0 = 1 first
  localparam int unsigned FrameWords = 8;         // a marker and 7 PRBS7 words

  // ---- sideband commands, RX to TX: a high pulse of (code + 1) * SbUnit RX word clocks ----
  localparam int unsigned SbUnit   = 4;
  localparam logic [1:0]  CmdIdle   = 2'd0;  // data bits idle (no line current)
  localparam logic [1:0]  CmdPrbs   = 2'd1;  // PRBS7 on all 16 bits, same word cycle, no markers
  localparam logic [1:0]  CmdFrames = 2'd2;  // frames: MarkerWord, then 7 PRBS7 words
  localparam logic [1:0]  CmdEnd    = 2'd3;  // EndWord in the next marker slot, then mission data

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
    logic              code_ovr;      // deskew codes from ovr_code_* (outside a sweep)
    logic              trim_ovr;      // slicer trims from ovr_trim_* (outside calibration)
    logic [6:0]        min_width;     // narrowest window counted, codes
    logic [5:0]        span;          // re-centre: codes swept on each side of the trained code
    logic [5:0][11:0]  timeout;       // per phase CAL..END, words
    logic [15:0][6:0]  ovr_code_e;
    logic [15:0][6:0]  ovr_code_o;
    logic [15:0][5:0]  ovr_trim_e;
    logic [15:0][5:0]  ovr_trim_o;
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
    logic [15:0][6:0]  code_e;        // in use
    logic [15:0][6:0]  code_o;
    logic [15:0][5:0]  trim_e;        // in use
    logic [15:0][5:0]  trim_o;
    logic [15:0][15:0] errcnt;
  } st_t;

endpackage
