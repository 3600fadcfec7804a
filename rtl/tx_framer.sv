// tx_framer: the TX word source of the 16 data bits: training patterns and mission data.
//
// Function: on each word cycle (every other TX clock, half_o low) chooses the 16-bit word of
//   every data bit and its driver's idle control, by mode:
//     IDLE     word 0 and idle high on all 16 bits (no line current: offset calibration);
//     PRBS     the same PRBS7 word on all 16 bits (deskew sweep);
//     FRAMES   frames of 8 words on all 16 bits in the same word cycle: MarkerWord, then 7 PRBS7
//              words (the generator pauses on the marker, so the PRBS7 words run on unbroken);
//     MISSION  each bit's own word from tx_word_i (tx_take_o marks the word cycle taking it).
//   A command from the sideband takes effect on the next word cycle; CmdFrames starts a frame
//   with its marker; CmdEnd waits for the next marker slot (at once outside FRAMES), sends one
//   EndWord there instead and then mission data, so the word after the EndWord is the first
//   mission word (the training rules, rule 3). done_o pulses on the word cycle where a command
//   takes effect, done_cmd_o names it (the sideband then answers it).
// Ports: clk_i (TX clock, 250 MHz), rst_ni (asynchronous active-low); cmd_valid_i, cmd_i (from
//   tx_sideband); done_o, done_cmd_o; half_o (word phase for ser16to8: low on the loading
//   clock); word_o (16 words, one a data bit, valid while half_o is low); idle_o (per bit, to
//   txdrv's idle,
//   registered to change with ser16to8's first byte of the word); tx_word_i, tx_take_o (the user's
//   mission words); mission_o (mission data is being sent).
// Topology: word-phase flop, mode register, pending-command register, frame position counter,
//   one shared PRBS7 generator, the word multiplexer and the idle register.

`timescale 1ns / 1ps

module tx_framer
  import ashwire_pkg::*;
(
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             cmd_valid_i,
  input  logic [1:0]       cmd_i,
  output logic             done_o,
  output logic [1:0]       done_cmd_o,
  output logic             half_o,
  output logic [15:0][15:0] word_o,
  output logic [15:0]      idle_o,
  input  logic [15:0][15:0] tx_word_i,
  output logic             tx_take_o,
  output logic             mission_o
);

  typedef enum logic [1:0] {
    ModeIdle    = 2'd0,
    ModePrbs    = 2'd1,
    ModeFrames  = 2'd2,
    ModeMission = 2'd3
  } mode_e;

  logic        half_q;
  mode_e       mode_q, mode_d;
  logic        pend_q, pend_d;
  logic [1:0]  pcmd_q, pcmd_d;
  logic [2:0]  fpos_q, fpos_d;     // position in the frame: 0 is the marker slot
  logic [15:0] idle_q, idle_d;
  logic        prbs_adv;
  logic [15:0] prbs_word;
  logic [15:0] train_word;         // the word of all 16 bits outside mission
  logic        send_mission;

  prbs7_gen #(
    .Width (16)
  ) u_prbs (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .adv_i  (prbs_adv),
    .data_o (prbs_word)
  );

  always_comb begin
    mode_d       = mode_q;
    pend_d       = pend_q;
    pcmd_d       = pcmd_q;
    fpos_d       = fpos_q;
    idle_d       = idle_q;
    done_o       = 1'b0;
    prbs_adv     = 1'b0;
    train_word   = '0;
    send_mission = 1'b0;

    if (cmd_valid_i) begin
      pend_d = 1'b1;
      pcmd_d = cmd_i;
    end

    if (!half_q) begin
      // a word cycle: apply a pending command, then choose the word
      mode_e mode_w;
      logic  end_now;
      mode_w  = mode_q;
      end_now = 1'b0;
      if (pend_q) begin
        unique case (pcmd_q)
          CmdIdle: begin
            mode_w = ModeIdle;
            pend_d = cmd_valid_i;
            done_o = 1'b1;
          end
          CmdPrbs: begin
            mode_w = ModePrbs;
            pend_d = cmd_valid_i;
            done_o = 1'b1;
          end
          CmdFrames: begin
            mode_w = ModeFrames;
            fpos_d = 3'd0;
            pend_d = cmd_valid_i;
            done_o = 1'b1;
          end
          default: begin  // CmdEnd: in the marker slot of a frame, or at once outside frames
            if (mode_q != ModeFrames || fpos_q == 3'd0) begin
              end_now = 1'b1;
              pend_d  = cmd_valid_i;
              done_o  = 1'b1;
            end
          end
        endcase
      end
      if (mode_w == ModeFrames && pend_q && pcmd_q == CmdFrames) begin
        // a fresh CmdFrames starts with the marker whatever the old position
        train_word = MarkerWord;
        fpos_d     = 3'd1;
      end else if (end_now) begin
        train_word = EndWord;
        mode_w     = ModeMission;
      end else begin
        unique case (mode_w)
          ModeIdle: train_word = '0;
          ModePrbs: begin
            train_word = prbs_word;
            prbs_adv   = 1'b1;
          end
          ModeFrames: begin
            if (fpos_q == 3'd0) begin
              train_word = MarkerWord;
            end else begin
              train_word = prbs_word;
              prbs_adv   = 1'b1;
            end
            fpos_d = fpos_q + 3'd1;
          end
          default: send_mission = 1'b1;  // ModeMission
        endcase
      end
      mode_d = mode_w;
      idle_d = (mode_w == ModeIdle) ? 16'hffff : 16'h0000;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      half_q <= 1'b0;
      mode_q <= ModeIdle;
      pend_q <= 1'b0;
      pcmd_q <= CmdIdle;
      fpos_q <= 3'd0;
      idle_q <= 16'hffff;
    end else begin
      half_q <= ~half_q;
      mode_q <= mode_d;
      pend_q <= pend_d;
      pcmd_q <= pcmd_d;
      fpos_q <= fpos_d;
      idle_q <= idle_d;
    end
  end

  always_comb begin
    for (int b = 0; b < 16; b++) begin
      word_o[b] = send_mission ? tx_word_i[b] : train_word;
    end
  end

  assign done_cmd_o = pcmd_q;   // done_o is only raised for the pending command
  assign half_o    = half_q;
  assign idle_o    = idle_q;
  assign tx_take_o = send_mission;
  assign mission_o = (mode_q == ModeMission);

endmodule
