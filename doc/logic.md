# ashwire logic: training, registers and clock crossings

The RTL of the slice (rtl/, synthesisable SystemVerilog, one module a file) and its bench (tb/).
It follows the architecture's section "Training and logic", the four training rules (Training and
logic: rules for the part not built yet, rules 1 to 4), the design review's DR-1, DR-3, DR-5, DR-9
and DR-10, and the shared interface text "the model's 16-bit lane as seen by the RTL". Figures
below name the run that made them.

## Blocks

| side | module | what it does |
|---|---|---|
| TX | tx_top | reset synchroniser, sideband, framer, 17 ser16to8 (lane 16: the clock, 10101010 with d0 = 1 first) |
| TX | tx_framer, prbs7_gen | the word of every data bit each word cycle: idle, PRBS7, frames (16'hff00 then 7 PRBS7 words), one 16'h00ff, mission words; txdrv's idle per bit |
| TX | tx_sideband | decodes RX commands from the length of a pulse, answers each by a toggle |
| TX | ser16to8 | a 16-bit word every other TX clock into two ser8 bytes, bit 0 first |
| RX | rx_top | 16 rx_bit, train_seq, word_align, rx_sideband, apb_regs, two snapshot_cdc |
| RX | rx_bit | per bit: elastic_buf, des8to16, word_delay, offset_cal, deskew_ctl, frame_check, register overrides, error counter |
| RX | elastic_buf | 4 entries of 8 bits from the bit's des2to8 ck250 into the RX word clock, pointers restarted on request |
| RX | des8to16 | 32-decision window, the 16-bit word at the bit's slip, marker search at all 16 slips |
| RX | word_delay | 0 to 7 whole words of delay (word alignment) |
| RX | offset_cal | SAR on both slicers' 6-bit trims, as the shared interface defines it |
| RX | deskew_ctl, window_track | per-slicer PRBS7 error maps over the sweep, complete windows, the pair of windows, codes, code ramp |
| RX | frame_check, prbs7_check | markers in their slots and a PRBS7 check of the other 7 words |
| RX | word_align | each bit's first marker: slip and whole-word delay |
| RX | train_seq | the sequence, time-outs, one retry, status |
| RX | rx_sideband | sends a command pulse, reports the TX's answer toggles |
| RX | apb_regs | APB registers; watchdog on the APB clock |
| both | sync2, rst_sync, snapshot_cdc, ashwire_pkg | synchronisers, reset synchroniser, bus crossing, shared constants |

Synthesis check (`make rtl-synth OUT=DIR`, Yosys with read_slang, `synth -top`, `check -assert`,
2026-12-20): tx_top 1363 cells, 290 flops; rx_top 93838 cells, 14916 flops (of which 512 are the
elastic buffers' entries, without reset, and about 2450 the two register snapshots), no latch.
Lint: `make rtl-lint` (Verilator -Wall on both tops) is clean.

## Clocks and crossings

| clock | source | domain |
|---|---|---|
| TX clock | ck250 of one ser8 (DR-3: all 17 ser8 dividers reset together) | tx_top |
| RX word clock | clkbuf's ck250 (the forwarded clock / 4) | rx_top, except below |
| bit word clock, one a bit | that bit's des2to8 ck250 (same frequency, own phase) | the write side of the bit's elastic buffer |
| APB clock | the system's, asynchronous | apb_regs, the APB sides of the snapshots |

The TX clock and the RX word clock have the same frequency (the forwarded clock is the TX's), any
phase. ser16to8's bytes and the idle controls are registered on the TX clock's rising edge, so they
change within the window that ser8 allows (0 to 1.5 ns after a ck250 rising edge: the ser8 cell's
header).

| crossing | from, to | scheme |
|---|---|---|
| des2to8 words | bit word clock, RX word clock | elastic_buf: 4 entries written in turn, read in turn; a word is read 4 to 12 ns after it is written and at least 4 ns before it is overwritten |
| elastic buffer control | RX word clock to bit clock (write enable), back (write running) | sync2 on each level; each changes once per restart |
| sideband request | RX word clock, TX clock | sync2 on sb_req (a level held 4 to 16 clocks) |
| sideband answer | TX clock, RX word clock | sync2 on a toggle |
| settings | APB clock, RX word clock | snapshot_cdc: the bus held in a register while a request toggle crosses (sync2), copied on arrival, acknowledged by a toggle back (sync2); start and re-centre travel as 2-bit request counts (two requests within one round trip count as one) |
| status | RX word clock, APB clock | snapshot_cdc, the same; each arrival also restarts the watchdog |
| resets | chip reset into each domain | rst_sync (asynchronous assertion, release on the domain's clock) in the TX clock, the RX word clock and each bit word clock; the APB side uses PRESETn |

The settings reach the RX, and the status the APB, within about one round trip (2 to 3 clocks of
each domain each way): a status read just after an event can show the state before it.

## Sideband

One slow wire each way (DR-9). RX to TX: a command is one high pulse of (code + 1) x 4 RX word
clocks, then at least 4 low clocks; TX measures it in its own clocks (same frequency) and decodes it
halfway between the lengths (4, 8, 12, 16). Codes: 0 idle (data drivers idle), 1 PRBS7 on all 16
bits, 2 frames, 3 end. TX to RX: a toggle when the command has taken effect (its first word has been
handed to the ser8s). CmdEnd waits for the next marker slot of a frame and puts one 16'h00ff there;
the word after it is the first mission word.

## Training sequence

Started by CTRL.start; all 16 bits at once. Each phase has a time-out (words of 16 bits, the
TIMEOUT registers); any failure retries once from the start of the request; a second failure sets
train_error (and link_err_o). Status gives the phase that failed and the reason.

1. CAL: CmdIdle, answer, 8 words to settle (lane and RX pipeline); every elastic buffer restarted and
   4 words of fill; slips cleared (slip 0: slicer_e's decisions in the even bits); offset_cal on
   every bit (6 steps of 4 ignored and 16 counted words: 128 decisions a slicer a step). A trim that
   ends at magnitude 31 still on one side is a range error (reason 2), never a guess.
2. PATTERN: CmdPrbs, answer, 8 words.
3. DESKEW: the codes of both lines of every bit walk to the sweep's first code (at most 8 codes a
   word, below), then step together through every code, 0 to 127, once each (no coarse pass:
   rule 2); at each code 4 words are ignored and 8 counted; each slicer's decisions (slicer_e: q0,
   q2, q4, q6; slicer_o: q1, q3, q5, q7) go through their own self-synchronising PRBS7 checker, and
   a code passes a line when its 8 words hold no error. window_track keeps each line's complete
   windows: runs of passing codes with a failing code on each side inside the sweep, at least the
   SWEEP register's narrowest width (6 codes; a shorter run, such as a ragged eye edge, counts as
   failing codes). A single failing code always ends a window, so a gap between eyes is never
   stepped over. The pair (rule 1): the earliest pair of complete windows, one a line, whose
   centres differ by less than half a UI, judged on the lines' own maps: the o window's centre must
   lie between the middles of the failing regions on either side of the e window, and the other
   way round (each middle is half a UI from the window's centre; the two lines of a bit are one
   cell's matched lines, so codes compare as delays); earliest = the smallest sum of the centres.
   Each line's code is its window's centre. No pair on some bit: reason 3 (FAIL_BITS names the
   bits) and that bit keeps its codes (never a guess). The codes walk to the chosen ones, 4 words,
   every elastic buffer is restarted (the bits' clocks have moved) and 4 words of fill.
4. ALIGN: marker capture armed, CmdFrames. Each bit's first marker (the first frame is the first
   word of frames mode, and PRBS7 words hold no marker) gives its slip (0..15) and the word on which
   it came; the early bits are delayed by whole words to the latest one (0..7 words; more is reason
   4). 8 words for the delays to fill.
5. CHECK: from the first aligned marker, 16 words (two frames): every marker slot holds 16'hff00 on
   every bit, the PRBS7 words pass a PRBS7 checker (frame_check, which skips the marker slots), and
   all 16 bits carry the same word (the TX sends the same training word on all bits). Else reason 5.
   Then rx_ready.
6. END: CmdEnd; in the next marker slot all 16 bits must show 16'h00ff (all 16'hff00: not yet;
   anything else: reason 6); data-valid rises with the next word, the first mission word (rule 3).

A re-centre request (CTRL.recentre, only after data-valid) drops data-valid and runs PATTERN,
DESKEW over 2 x span + 1 codes around each line's trained code (span: SWEEP register, 40 by
default; each line takes its complete window that holds its trained code), ALIGN, CHECK and END.
The span must hold a whole eye: the lane's eyes are 38 to 51 codes wide (0.86 to 0.94 UI at 9.2 to
11.3 ps a code: the lane and deskew benches' figures in the README), so a span of 16 never saw a
complete window (the design failures, Logic).

Codes put out move towards their target (sweep code, override or trained code) by at most 8 codes a
word: the deskew cell asks for small steps (its header: a pulse in flight narrows or widens by the
delay change, about 200 ps for 16 units at ss).

Word budget: words from CTRL.start reaching the RX to data-valid (TRAIN_WORDS register; the
harness prints it). On the example lane (tb/example_lane), seeds 1 to 8, 2026-12-20:
1804 to 1807 words, against the specification's 2000 and the plan's 1720. Seed 1, by phase: CAL
144 (commands and settling 14, buffer restart 9, calibration 120), PATTERN 16.5, DESKEW 1575 (the
sweep 1536; walking the codes, choice and buffer restart 39), ALIGN 23, CHECK 24, END 23.5. The
plan's 64 words for what is not calibration or sweep became about 270: three sideband handshakes
with their settling, two buffer restarts, the code walks, a 16-word check and the end marker's wait
for its slot.

## Registers (APB, byte addresses, 32-bit)

| address | name | access | fields |
|---|---|---|---|
| 0x000 | CTRL | rw | [0] start (write 1; reads 0), [1] re-centre (write 1; reads 0), [2] code override, [3] trim override, [8] watchdog flag clear (write 1) |
| 0x004 | STATUS | ro | [0] busy, [1] rx_ready, [2] data_valid, [3] train_error, [4] watchdog flag (sticky), [5] RX word clock seen, [10:8] phase (the failed one after an error), [14:12] failed phase, [18:16] reason, [21:20] retries |
| 0x008 | TRAIN_WORDS | ro | [15:0] words from start to data-valid |
| 0x00c | FAIL_BITS | ro | [15:0] bits that failed (range error, no window, check errors, end marker) |
| 0x010 | SWEEP | rw | [6:0] narrowest window, codes (6); [13:8] re-centre span, codes (40) |
| 0x020 + 4 (p - 1) | TIMEOUT p | rw | [11:0] words; p = 1 CAL (256), 2 PATTERN (64), 3 DESKEW (1800), 4 ALIGN (96), 5 CHECK (64), 6 END (64) |
| 0x100 + 16 b | CODES of bit b | rw | read: codes in use, [6:0] e, [14:8] o; write: override codes |
| 0x104 + 16 b | TRIMS of bit b | rw | read: trims in use, [5:0] e, [13:8] o ({t5, t4..t0}); write: override trims |
| 0x108 + 16 b | ERRCNT of bit b | ro | [15:0] frame-check errors since the last start (saturating) |

Phases: 0 off, 1 CAL, 2 PATTERN, 3 DESKEW, 4 ALIGN, 5 CHECK, 6 END, 7 done. Reasons: 0 none,
1 time-out, 2 trim range, 3 no window, 4 spread, 5 check, 6 end marker. Overrides apply outside a
sweep (codes) and outside calibration (trims), to all 16 bits at once. Any other address, a
misaligned one, or a write to a read-only register answers PSLVERR and changes nothing; a read
answers 0. Reset values in brackets.

Watchdog (rule 4): the status snapshots arrive every few clocks while the RX word clock runs; when
none arrives for 64 APB clocks the watchdog flag is set and link_err_o rises (with train_error,
whose time-outs count RX word clocks and so stop with it).

## Bench and harness

`make -s logic-bench OUT=DIR` (signoff's bench `logic`): Verilator -Wall lint of both tops, a fresh
build of tb/link_tb.sv, every test; it prints each test with PASS, FAIL or KNOWN-MISS and a reason,
then `tests = N`, `failures = N`, `known_misses = N`; any other line, a crash or a run past its
word limit fails the run. The lane is tb/lane_standin.sv, behavioural, as the shared interface
text defines it: per bit skew, code tables (k, perr), trim table, random des2to8 word phase and own
word clock phase, a stoppable forwarded clock; the bench writes its own hand-made tables (a line's
sampling point moves 1/cpu UI a code; perr from an erfc bathtub).

Tests (`signoff sim signoff/ashwire.toml logic --corner typ`, 2026-12-20): 24 tests, 0 failures, 1
known miss; CPU time of that run: lint and build 96.9 s, the tests 28.8 s.

| test | what it shows |
|---|---|
| dr1_tx_offsets | DR-1: TX reset at each of 16 bit offsets, skew 0..3 UI a bit: link up, 48 words on each bit equal to those sent |
| dr3_random_phases | DR-3: 4 runs of random clock and divider phases, skew 0..15 UI: no error counted at any code whose decisions can't be wrong (perr 0), words equal |
| dr5_centre_at_code0, dr5_centre_at_last_code | DR-5: eye centre planted at code 0 / 127: every chosen code within one code of an eye centre |
| dr9_case3_first_mission_word | DR-9, review case 3: data-valid on the first mission word on all 16 bits, none before |
| case1_pair_rule | review case 1: slicer_e's first window cut at code 0; slicer_o samples the UI after slicer_e's on every bit |
| case2_every_code_narrow_gap | review case 2: 128 codes swept once in order on both lines, the lane sees the reported code while counting; gaps of 1..3 codes kept |
| case4_watchdog | review case 4: no flag over 200 mission words; flag and link_err within 144 APB clocks of stopping the forwarded clock, in mission and in DESKEW |
| timeout_cal ... timeout_end | a time-out in each of the six phases (limit below the phase's length): error flag, that phase, reason time-out, one retry, no data-valid |
| timeout_sideband_cut | a phase stalled for real: TX's answer wire cut, CAL times out |
| no_window_no_errors, no_window_all_errors | a line with no error at any code / errors at every code: error flag, its bit named, its codes not guessed |
| offset_out_of_range | a slicer 40 LSB off: error flag, CAL, reason range |
| offset_cal_within_1lsb | known miss (below) |
| offset_cal_quiet_within_1lsb | 32 slicers, offsets in +-28 LSB, noise 0.05 LSB: every trim within one LSB of its offset |
| apb_bad_access | 12 bad writes, 6 bad reads: PSLVERR, data 0, nothing changes |
| apb_override_codes_trims | codes and trims by override reach the lane and read back; cleared, the trained ones return |
| check_errors_retry | errors planted during CHECK: the check fails, counts them (ERRCNT), the retry links |
| recentre | eyes moved 6 codes after training: an 81-code re-centre puts every line within one code of the new centre |

Known miss: offset_cal_within_1lsb (32 slicers, noise 0.4 LSB): one trim lands a few hundredths
of an LSB beyond one LSB from its planted offset. The SAR of the shared interface (keep a bit while
the count stays on its starting side) ends at the code on the near side of the offset: the
residue is below one LSB only without noise, and with noise the last comparison can go the wrong
way when the offset lies just above a code. Rounding to the nearer code needs a seventh comparison,
which changes the shared interface; at the slicer's LSB (1.95 mV, the slicer cell's header) the
residue is about 2 mV against the 10 mV row.

Planted faults (tests/faults, each a [[fault]] on row logic_failures): offset_cal_sign_swapped
(the trim sign swapped: 20 of 24 tests fail) and prbs_check_stuck (every PRBS7 checker's error
output at 0: 16 of 24 fail); each applied by hand to a copy and run through the bench, 2026-12-20.

The training harness for the model: `make train-harness OUT=DIR` builds the same bench binary,
run as `DIR/obj/Vlink_tb +lane_dir=LANE +seed=N [+trace=FILE] [+cal_trace=FILE]`: one training on
the four files of LANE; it prints `train_word_clocks = N`, `train_error = 0|1` and a line a bit
(`bit B code_e C code_o C trim_e T trim_o T`). tb/example_lane is an example, generated by
tb/make_example_lane.py; doc/plots/training_trace_example.png shows its sweep and SAR traces for
four bits (tb/plot_training.py, harness +seed=1, 2026-12-20; made-up lane figures, not a model
run).

## Open

- Codes change on the RX word clock, not while the bit's own clocks are low (DR-10 and the deskew
  cell's header ask for the latter). The RTL cannot see the bits' sampling clocks; the change is
  kept small (one code a step in a sweep, at most 8 codes a word otherwise), and the elastic
  buffers are restarted after every large move. A retiming of the codes on each bit's clocks
  belongs to the deskew cell or the bit's own logic; it is not built.
- The stand-in keeps each bit's word clock at a fixed phase while its codes move; the real des2to8
  clock moves with the deskew (up to 1.45 ns at slow), which the elastic buffer's margins (4 ns) are
  sized for but no test exercises.
- The SAR's residue (known miss above).
- A sideband answer that arrives after its phase has timed out could be taken for the next
  command's answer; the next phase's checks (windows, markers, check) would then fail and retry.
