# ashwire logic: training, registers and clock crossings

The RTL of the slice (rtl/, synthesisable SystemVerilog, one module a file) and its bench (tb/).
It follows the architecture's section "Training and logic", the six training rules (Training and
logic: rules the RTL keeps), the design review's DR-1, DR-3, DR-5, DR-9 and DR-10, the review of
the trained lane's TL-1 and TL-2, and the shared interface text "the model's 16-bit lane as seen by
the RTL". Figures below name the run that made them.

## Blocks

| side | module | what it does |
|---|---|---|
| TX | tx_top | reset synchroniser, sideband, framer, 17 ser16to8 (lane 16: the clock, 10101010 with d0 = 1 first) |
| TX | tx_framer, prbs7_gen | the word of every data bit each word cycle: idle, PRBS7, frames (16'hff00 then 7 PRBS7 words), one 16'h00ff, mission words; txdrv's idle per bit |
| TX | tx_sideband | decodes RX commands from the length of a pulse, answers each by a pulse of the same length (the answer names its command) |
| TX | ser16to8 | a 16-bit word every other TX clock into two ser8 bytes, bit 0 first |
| RX | rx_top | 16 rx_bit, deskew_engine, train_seq, word_align, rx_sideband, apb_regs, two snapshot_cdc, reqack_cdc with the per-bit register multiplexer |
| RX | rx_bit | per bit: elastic_buf, des8to16, word_delay, offset_cal, deskew_ctl, bit_ctl_cdc, frame_check, override registers, error counter |
| RX | elastic_buf | 4 entries of 8 bits from the bit's des2to8 ck250 into the RX word clock, pointers restarted on request |
| RX | des8to16 | 32-decision window, the 16-bit word at the bit's slip, marker search at all 16 slips |
| RX | word_delay | 0 to 5 whole words of delay (word alignment) |
| RX | offset_cal | SAR on both slicers' 6-bit trims, as the shared interface defines it |
| RX | deskew_engine, window_track | one engine for the 16 bits: a ring of the bits' window searches, turned once a sweep step; complete windows, the pair of windows, windows cut by the sweep's ends placed from the mean UI (rule 6), trained codes |
| RX | bit_ctl_cdc | per bit: codes (in steps of at most 8) and trims into the bit's own word clock (DR-10); watches that clock and holds the bit side at code 0 while it is missing (rule 5) |
| RX | deskew_ctl | per bit: the two slicers' PRBS7 checkers and error counts of a sweep step, the code targets, the bit's lost and parked flags (rule 5) |
| RX | frame_check, prbs7_check | markers in their slots and a PRBS7 check of the other 7 words |
| RX | word_align | each bit's first marker: slip, and the words until the last bit's marker (its delay) |
| RX | train_seq | the sequence, time-outs, one retry, status |
| RX | rx_sideband | sends a command pulse, decodes the TX's answer pulses |
| RX | apb_regs | APB registers; watchdog on the APB clock |
| both | sync2, rst_sync, snapshot_cdc, reqack_cdc, ashwire_pkg | synchronisers, reset synchroniser, bus crossings, shared constants and types |

Synthesis check: `make rtl-synth OUT=DIR` (Yosys 0.69 with read_slang, the hierarchy kept,
`synth -top`, `check -assert`, `stat`; it prints each module's cells and flops). Run 2026-12-21 on
commit 3a4c9dc (`make rtl-synth OUT=build/synth`): tx_top 1,158 cells, 317 flops; rx_top 46,919
cells, 11,661 flops, no latch (46,158 on a run of the same logic a few commits earlier, whose
deskew_engine came out 761 cells smaller: the mapping moves with the source's layout). Before the safe code and the cut windows (the same command, 2026-12-20):
rx_top 39,269 cells, 10,540 flops; flat synthesis was not rerun (38,603 cells, 10,253 flops on
2026-12-20). The first build's 93,838 cells flat are in the design failures (Logic, "The RX logic
was too large"). Per module, cells of all instances (flops), hierarchy kept:

| module (instances) | 2026-12-20 | now | what changed |
|---|---|---|---|
| deskew_engine (1) | 6,417 (3,618) | 11,782 (4,427) | 16 slots of 232 flops (a line's first complete failing region, its UI measure, the bit's lost code), the UI mean (a divider), the cut windows and their pairs |
| bit_ctl_cdc (16) | 3,790 (864) | 4,880 (1,008) | the word clock's beat and its watch, the bit side's reset synchroniser |
| offset_cal (16) | 4,465 (656) | 4,479 (656) | unchanged |
| des8to16 (16) | 4,112 (864) | 4,112 (864) | unchanged |
| prbs7_check (48) | 3,616 (448) | 3,616 (448) | unchanged |
| deskew_ctl (16) | 2,768 (160) | 3,456 (192) | the lost and parked flags and their targets |
| word_delay (16) | 2,976 (1,552) | 2,976 (1,552) | unchanged |
| rx_bit (16) | 2,525 (688) | 2,528 (688) | unchanged |
| rx_top (1) | 2,121 (4) | 2,171 (20) | LOST_BITS |
| window_track (2) | 1,364 (0) | 1,610 (0) | the first complete failing region, the UI measure |
| elastic_buf (16) | 1,440 (768) | 1,440 (768) | unchanged |
| train_seq (1) | 1,293 (144) | 1,299 (144) | unchanged |
| apb_regs (1) | 556 (101) | 632 (109) | SWEEP's UI field, LOST_BITS |
| frame_check (16), word_align (1), snapshot_cdc (2) | 1,523 (441) | 1,571 (489) | the status and settings carry the new fields |
| others (sync2, rst_sync, rx_sideband, reqack_cdc) | 303 | 367 | 16 more sync2 and rst_sync (bit_ctl_cdc) |
| rx_top, all | 39,269 (10,540) | 46,919 (11,661) | |

Lint: `make rtl-lint` (Verilator 5.046 -Wall on both tops) is clean.

## Clocks and crossings

| clock | source | domain |
|---|---|---|
| TX clock | ck250 of one ser8 (DR-3: all 17 ser8 dividers reset together) | tx_top |
| RX word clock | clkbuf's ck250 (the forwarded clock / 4) | rx_top, except below |
| bit word clock, one a bit | that bit's des2to8 ck250 (cke / 4, cke = the bit's sck_e; same frequency, own phase) | the write side of the bit's elastic buffer; the bit side of its bit_ctl_cdc (the codes and trims it puts out) |
| APB clock | the system's, asynchronous | apb_regs, the APB sides of the snapshots and of reqack_cdc |

The TX clock and the RX word clock have the same frequency (the forwarded clock is the TX's), any
phase. ser16to8's bytes and the idle controls are registered on the TX clock's rising edge, so they
change within the window that ser8 allows (0 to 1.5 ns after a ck250 rising edge: the ser8 cell's
header).

| crossing | from, to | scheme |
|---|---|---|
| des2to8 words | bit word clock, RX word clock | elastic_buf: 4 entries written in turn, read in turn; a word is read 4 to 12 ns after it is written and at least 4 ns before it is overwritten; the bit's clock moves with its e line's code by up to 1.45 ns (the deskew's range at slow), inside those margins (test eb_code_walk) |
| elastic buffer control | RX word clock to bit clock (write enable), back (write running) | sync2 on each level; each changes once per restart |
| codes and trims | RX word clock, bit word clock | bit_ctl_cdc, one a bit: two-phase request/acknowledge handshake with a held bus (26 bits held from the request toggle until the acknowledge returns; the bit side copies them 2 to 4 of its clocks after the toggle); the RX side walks each code to its target by at most 8 codes a transfer |
| word clock beat | bit word clock, RX word clock | bit_ctl_cdc: bit 2 of a 3-bit count of the bit's clock (it changes every 4 clocks) through sync2; no change for 8 RX word clocks means the clock is missing |
| safe code | RX word clock, bit word clock | bit_ctl_cdc: the RX side's missing flop resets the bit side asynchronously (rst_sync, with the chip's reset), which releases on the bit's clock once it runs again |
| sideband request | RX word clock, TX clock | sync2 on sb_req (a level held 4 to 16 clocks) |
| sideband answer | TX clock, RX word clock | sync2 on sb_ack (a level held 4 to 16 clocks; the answer is a pulse that names its command) |
| settings | APB clock, RX word clock | snapshot_cdc: the bus held in a register while a request toggle crosses (sync2), copied on arrival, acknowledged by a toggle back (sync2); start and re-centre travel as 2-bit request counts (two requests within one round trip count as one) |
| status | RX word clock, APB clock | snapshot_cdc, the same; each arrival also restarts the watchdog |
| per-bit registers | APB clock to RX word clock and back | reqack_cdc: one request (write, register, bit, data) held and its toggle through sync2; the RX side acts on it, holds the 16-bit answer and toggles back through sync2; the APB access waits (PREADY low) for it |
| resets | chip reset into each domain | rst_sync (asynchronous assertion, release on the domain's clock) in the TX clock, the RX word clock and each bit word clock; the APB side uses PRESETn |

The settings reach the RX, and the status the APB, within about one round trip (2 to 3 clocks of
each domain each way): a status read just after an event can show the state before it.

### Codes and trims on the bit's own clock (DR-10)

Each bit's deskew codes e6..e0, o6..o0 and its two slicer trims leave the logic from bit_ctl_cdc's
bit-side register, clocked by that bit's word clock: every change reaches the analog bit on an edge
of the bit's own clock, a fixed phase against its sampling clocks, and never on the RX word clock.
A change takes at most 16 ns from the RX side's register (t_h) to the bit side's (t_c): the request
toggle is sampled by the bit clock's next edge (within 4 ns, plus one clock if the first flop
resolves late), passes the second flop, and the copy is made on the edge after (t_c <= t_h + 16 ns;
at least t_h + 8 ns).

What that costs in the sweep, and how the sequencer pays for it (figures from the cells' headers;
the stand-in is kinder, below). A word that the bit's des2to8 hands over on a ck250 rising edge
holds decisions made 6 to 2 ns before that edge, so the first word made wholly at a new code is
the one taken on the second bit-clock edge after t_c, at most t_h + 24 ns; the elastic buffer
reads it 4 to 12 ns after writing (13.5 ns with its clock moving), and the error count takes it a
clock after the read. A sweep step is 12 words: 4 ignored, 8 counted (words 4 to 11). The next
step's code is set at the first clock of word 10, so it leaves the RX side at the start of word 11
(t_h): the words still counted for this step (the reads of word 11) were written by t_h and made
by t_h - 2 ns, before any new code can land (t_c >= t_h + 8 ns); the first counted read of the
next step comes 10 clocks (40 ns) after t_h, when the word it reads was written at t_h + 26.5 ns or
later, after the first clean word (by t_h + 24 ns). Margin 2.5 ns at the worst sum, none spent
from the 8 + 4 words of the plan. Offset calibration cannot lead its trims (each SAR step's trim
depends on the last step's count), so its ignored words grow from 4 to 7 (offset_cal's PipeWords;
18 words more in CAL). The bench checks the outcome in the stand-in: every decision counted in a
sweep step was made at that step's codes, and every word offset_cal counted at its step's trims
(test dr10_codes_on_bit_clock).

The stand-in applies a code to the word it makes after the change (the shared interface text), a
word earlier than des2to8 does, so the bench's margins are a word wider than the hardware's: the
2.5 ns above comes from the analysis, not from the bench.

### When a code stops the bit's word clock (rule 5)

The bit side of bit_ctl_cdc runs on the clock that its own e code delays, so a code that stops the
line would stop the only clock able to change it. The bit side counts its clock and the RX side
watches bit 2 of the count: it changes every 4 clocks (5 at most with the synchroniser), so 8 RX
word clocks without a change mean the clock is missing, 3 clocks after it stopped at the earliest
and within about 12 clocks of its last edge. Then the RX side sets its missing flop, which resets
the bit side asynchronously (codes 0 and trims 0, no acknowledge pending), and holds its own copy
of the sent values at 0 with no request open, so both sides agree. At code 0 the line passes its
edges again; the first beat seen clears the flop, and the bit side leaves reset on its second clock
edge after that. The beat keeps only the chip's reset, so it counts through the forced reset.

In a sweep a code changes only at a step's start: a code that stops the clock lands by the second
RX word clock of its step, and the flop is set by about the 14th, before the step's counts go to
deskew_engine (clock 24). deskew_ctl keeps the bit's lost flag from then to the next sweep's start
and aims the bit at code 0; deskew_engine ends that bit's search at the step before (the lost step
and every later one are unknown). Outside a sweep the parked flag holds the bit at code 0 until
the next sweep or an override write, so the code that stopped the clock is not sent again.
LOST_BITS gathers the missing word clocks from the last start or re-centre request on. The
elastic buffer's write side keeps running through all this; DESKEW restarts every buffer before
ALIGN.

### Constraints for the flow (the next piece of work; nothing checks them yet)

1. The change of a bit's codes and trims must land while the line it feeds is low. The slicers'
   and the deskew cell's headers ask for "while the bit's clocks are low"; sck_e and sck_o are
   both low only for |d - 500 ps| of each 1 ns (d = sck_o - sck_e, 250 to 750 ps after training,
   about 500 ps: the des2to8 cell's header), so there is no joint window at the usual d, and the
   constraint is kept a line at a time. With T the rising edge of sck_e that makes the bit's
   ck250 rise (ck250 follows it by the divider's delay), the outputs of bit_ctl_cdc's bit-side
   register (copy_q; no logic between it and the analog pins) must settle at the pins:
   - e group (code_e e6..e0 to the deskew's e line, trim_e to slicer_e): between T + 550 ps and
     T + 750 ps (sck_e is low from T + 500 to T + 1000 ps; 50 ps after its fall, and 250 ps before
     its rise for the deskew's control lines, which move in 100 to 250 ps);
   - o group (code_o o6..o0, trim_o to slicer_o): between T + 1100 ps and T + 1200 ps, the same
     window a UI later, which holds for d from 450 to 550 ps (sck_o low from T + d + 500 to
     T + d + 1000 ps). A trained d outside that range puts the o group's change in sck_o's high
     phase, where it can upset the decision being made; the logic ignores the words around every
     change in training, and in mission the codes change only by override.
   Both are minimum and maximum delays from the bit clock's pin of copy_q to the output ports
   (about 0.5 to 1.2 ns: the flow has to add delay to the o group).
2. Held buses: the destination samples them only while they are held. bit_ctl_cdc's hold_q to
   copy_q, reqack_cdc's and snapshot_cdc's held registers to their copies: at most one clock of
   the destination (4 ns; 9.7 ns on the APB side of the status and of the per-bit answers) from
   source register to destination register, data path only.
3. The elastic buffer's entries (bit clock) to its read multiplexer and output register (RX word
   clock): at most 2 ns, data path only (a word is read at least 4 ns after it is written, 2.5 ns
   when the bit's clock has moved its furthest).
4. The first flop of every sync2 and rst_sync takes an asynchronous input: no timing check on its
   D pin; keep the two flops of each next to each other. bit_ctl_cdc's missing flop (RX word
   clock) drives the asynchronous reset of the bit side's rst_sync through one AND with the chip's
   synchronised reset: no timing check from it, and no other logic in that path (a glitch there
   resets the bit's codes).
5. Clocks: the RX word clock, 16 bit word clocks and the TX clock at 250 MHz (4 ns), the APB clock
   as the system gives it (the bench uses 103 MHz); no path is timed between them except the
   bounds above.

## Sideband

One slow wire each way (DR-9). RX to TX: a command is one high pulse of (code + 1) x 4 RX word
clocks, then at least 4 low clocks; TX measures it in its own clocks (same frequency) and decodes it
halfway between the lengths (4, 8, 12, 16). Codes: 0 idle (data drivers idle), 1 PRBS7 on all 16
bits, 2 frames, 3 end. TX to RX: when the command has taken effect (its first word has been handed
to the ser8s), a pulse of the same form and length, so the answer names its command; the RX takes
only the answer to the command it waits for, so an answer that comes after its phase timed out is
never taken for the next command's (test sideband_late_answer; one answer waiting at the TX is
kept while another goes out). CmdEnd waits for the next marker slot of a frame and puts one
16'h00ff there; the word after it is the first mission word.

## Training sequence

Started by CTRL.start; all 16 bits at once. Each phase has a time-out (words of 16 bits, the
TIMEOUT registers); any failure retries once from the start of the request; a second failure sets
train_error (and link_err_o). Status gives the phase that failed and the reason.

1. CAL: CmdIdle, its answer, 8 words to settle (lane and RX pipeline); every elastic buffer
   restarted and 4 words of fill; slips cleared (slip 0: slicer_e's decisions in the even bits);
   offset_cal on every bit (6 steps of 7 ignored and 16 counted words: 128 decisions a slicer a
   step; 7, not the plan's 4, because a trim now reaches the slicer through bit_ctl_cdc, above). A
   trim that ends at magnitude 31 still on one side is a range error (reason 2), never a guess.
2. PATTERN: CmdPrbs, its answer, 8 words.
3. DESKEW: deskew_engine sets each line's swept span (a turn of its ring, 16 clocks); the codes
   of both lines of every bit walk to the sweep's first code (at most 8 codes a transfer, below),
   then step together through every code, 0 to 127, once each (no coarse pass: rule 2); at each
   code 4 words are ignored and 8 counted, and the next code is set one word before the step ends
   (above); each slicer's decisions (slicer_e: q0, q2, q4, q6; slicer_o: q1, q3, q5, q7) go through
   their own self-synchronising PRBS7 checker, and a code passes a line when its 8 words hold no
   error (deskew_ctl counts each checker's errors over the 8 words, saturating at 31). At each
   step's end deskew_engine turns its ring once: each bit's two window searches (window_track) take
   the step's error counts. A complete window is a run of passing codes with a failing code on
   each side inside the sweep, at least the SWEEP register's narrowest width (6 codes; a shorter
   run, such as a ragged eye edge, counts as failing codes). A single failing code always ends a
   window, so a gap between eyes is never stepped over. The pair (rule 1): a pair of
   complete windows, one a line, whose centres differ by less than half a UI, judged on the lines'
   own maps: the o window's centre must lie between the middles of the failing regions on either
   side of the e window, and the other way round (each middle is half a UI from the window's
   centre; the two lines of a bit are one cell's matched lines, so codes compare as delays). A
   window is judged when it is finished (the next run on its line has reached the narrowest width,
   or the sweep has ended: then the middle after it is known), against the other line's latest
   finished window; when both lines finish one at the same code, the new e window is judged
   against the o line's previous and new windows. Of the pairs that pass, the earliest (the
   smallest sum of the centres) is kept. Each line's code is its window's centre; a window of an
   even number of codes has two middle codes, and it takes the one towards the edge whose failing
   code just outside the window counted fewer errors (a lower error probability there: the eye's
   edge lies further out on that side), the lower one on equal counts (the re-centre's choice
   likewise; design failures, Logic: "DR-5's one-code check was marginal"). A bit with no such
   pair gets a second look at the sweep's end (rule 6): its lines' windows cut by code 0 or by
   the sweep's end are placed half a UI from the middle of the line's first complete failing
   region, and the earliest pair of complete and cut windows that keeps the pair rule is taken
   (a cut window's centre in quarter codes; exactly between two codes, the code towards the
   region's failing code with fewer errors). The UI is the mean of the UI measured on every
   line that shows two complete failing regions, divided out in 9 clocks before the sweep's last
   turn; with none, SWEEP's UI field, and with that 0, no cut window. A bit whose word clock went
   missing in the sweep (rule 5) ended its search at its last good code, so its cut windows end
   there too; with no pair it takes code 0. No pair on some bit: reason 3 (FAIL_BITS names the
   bits) and that bit keeps its codes (never a guess), or takes code 0 when its clock was lost. The
   first build kept up to four windows a line and judged every pair of them after the sweep; on
   lanes whose eyes lie a UI apart on both lines (all the bench's and the example's) both give the
   same pair; a map with a line's windows closer than a UI (an eye split by a failing code) can
   make the streaming search miss a pair that the other found, and then take a later pair or
   none (an error), never a pair that breaks the rule. The codes walk to the chosen ones, 4 words,
   every elastic buffer is restarted (the bits' clocks have moved) and 4 words of fill.
4. ALIGN: marker capture armed, CmdFrames. Each bit's first marker (the first frame is the first
   word of frames mode, and PRBS7 words hold no marker) gives its slip (0..15) and the word on which
   it came; the early bits are delayed by whole words to the latest one (0..5 words, counted from
   each bit's marker until the last bit has found its own; more is reason 4; the bench met at most
   1). 8 words for the delays to fill.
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
change, one change a transfer of bit_ctl_cdc (16 to 28 ns, so fewer than 8 codes a word on
average): the deskew cell asks for small steps (its header: a pulse in flight narrows or widens by
the delay change, about 200 ps for 16 units at ss).

Word budget: words from CTRL.start reaching the RX to data-valid (TRAIN_WORDS register; the
harness prints it). On the example lane (tb/example_lane, with its code_delay.hex), seeds 1 to 8,
`make train-harness` and `OUT/obj/Vlink_tb +lane_dir=tb/example_lane +seed=N`, 2026-12-21: 1868
to 1873 words, against the specification's 2000 and the plan's 1720. The UI mean of rule 6 takes 9
RX word clocks before the sweep's last turn, 4 to 5 words a training (1863 to 1869 before it, the
same seeds on the tree of 2026-12-20; the chosen codes and trims are the same). Seed 1 before it,
by phase (+debug's state times): CAL 164 (commands, answer and settling 16.5, buffer restart 9,
calibration 138.5), PATTERN 20.5, DESKEW 1609 (spans and walk to the first code 9, the sweep 1536,
the last turns and the choice 17.5, walk to the chosen codes 36.5, buffer restart 10), ALIGN 23,
CHECK 24, END 23.5. The plan's 64 words for what is not calibration or sweep became about 195:
two sideband handshakes with their settling, the commands for frames and end, two buffer
restarts, the code walks, the engine's turns and the UI mean, a 16-word check and the end marker's
wait for its slot.

## Registers (APB, byte addresses, 32-bit)

| address | name | access | fields |
|---|---|---|---|
| 0x000 | CTRL | rw | [0] start (write 1; reads 0), [1] re-centre (write 1; reads 0), [2] code override, [3] trim override, [8] watchdog flag clear (write 1) |
| 0x004 | STATUS | ro | [0] busy, [1] rx_ready, [2] data_valid, [3] train_error, [4] watchdog flag (sticky), [5] RX word clock seen, [10:8] phase (the failed one after an error), [14:12] failed phase, [18:16] reason, [21:20] retries |
| 0x008 | TRAIN_WORDS | ro | [15:0] 16-bit words (8 ns, two RX word clocks) from start to data-valid |
| 0x00c | FAIL_BITS | ro | [15:0] bits that failed (range error, no window, check errors, end marker) |
| 0x010 | SWEEP | rw | [6:0] narrowest window, codes (6); [13:8] re-centre span, codes (40); [23:16] UI for cut windows when no line measures one, half codes (0: none) |
| 0x014 | LOST_BITS | ro | [15:0] bits whose word clock went missing since the last start or re-centre request |
| 0x020 + 4 (p - 1) | TIMEOUT p | rw | [11:0] 16-bit words; p = 1 CAL (256), 2 PATTERN (64), 3 DESKEW (1800), 4 ALIGN (96), 5 CHECK (64), 6 END (64) |
| 0x100 + 16 b | CODES of bit b | rw, waits | read: codes in use (sent last to the bit), [6:0] e, [14:8] o; write: override codes (0) |
| 0x104 + 16 b | TRIMS of bit b | rw, waits | read: trims in use, [5:0] e, [13:8] o ({t5, t4..t0}); write: override trims (0) |
| 0x108 + 16 b | ERRCNT of bit b | ro, waits | [15:0] frame-check errors since the last start (saturating) |

A CODES write also releases a bit parked at code 0 after its word clock went missing (rule 5).

Phases: 0 off, 1 CAL, 2 PATTERN, 3 DESKEW, 4 ALIGN, 5 CHECK, 6 END, 7 done. Reasons: 0 none,
1 time-out, 2 trim range, 3 no window, 4 spread, 5 check, 6 end marker. Overrides apply outside a
sweep (codes) and outside calibration (trims), to all 16 bits at once. Any other address, a
misaligned one, or a write to a read-only register answers PSLVERR and changes nothing; a read
answers 0. Reset values in brackets. The per-bit registers (waits) live in the RX word clock: an
access to one is carried there and back (reqack_cdc) while PREADY stays low, about 3 APB and 3 RX
word clocks; while the RX word clock is missing (the watchdog below) such an access ends at once,
or when the watchdog fires, with PSLVERR and data 0. Every other access takes no wait state. (The
first build kept a copy of every per-bit register on the APB side, 1,300 flops with their
crossing, and answered at once.)

Watchdog (rule 4): the status snapshots arrive every few clocks while the RX word clock runs; when
none arrives for 64 APB clocks the watchdog flag is set and link_err_o rises (with train_error,
whose time-outs count RX word clocks and so stop with it).

## Bench and harness

`make -s logic-bench OUT=DIR` (signoff's bench `logic`): Verilator -Wall lint of both tops, a fresh
build of tb/link_tb.sv, every test; it prints each test with PASS, FAIL or KNOWN-MISS and a reason,
then `tests = N`, `failures = N`, `known_misses = N`; any other line, a crash or a run past its
word limit fails the run. The lane is tb/lane_standin.sv, behavioural, as the shared interface
text defines it: per bit skew, code tables (k, perr), trim table, random des2to8 word phase and own
word clock phase, each bit's word clock moving with its e line's delay at its current code (the
fifth file code_delay.hex, or derived from k), a stoppable forwarded clock, and a word clock
that stops while the bit's e code lies above a limit (stop_above, 127 unless a test sets it);
the bench writes its own hand-made tables (a line's sampling point moves 1/cpu UI a code; perr
from an erfc bathtub). The bench follows every word through a copy of each elastic buffer's
entries and des8to16's window with the codes and trims it was made at, so it can tell at what
codes each counted decision was made.

The stand-in's model, in ticks of 125 ps (a UI is 4 ticks, a word clock period 32):

| part | model |
|---|---|
| TX | at each TX clock edge the 8-bit word of each data bit (d0 first) and its idle control are taken; serial bit j of bit b is d(j mod 8) of the (j div 8)-th word taken since the TX reset rose |
| slicers | slicer L of bit b at code c decides, on its n-th edge, stream bit 2n + k(b, L, c) - skew(b), wrong with probability perr / 65536; on an idle bit it reads one with the trim table's probability at its trim |
| des2to8 | q0 = e edge m, q1 = o edge m, ..., q7 = o edge m + 3, m = the bit's word phase mod 4; the word is put out one tick after each rising edge of the bit's word clock, at the codes and trims of that moment (a change takes effect on the next word) |
| word clock | edge k of bit b at ph_b + 32 k + D ticks, D the e line's delay at its code (code_delay, rounded to a tick); no edge while the e code lies above stop_above |
| forwarded clock | stopped (fwd_run = 0): the RX word clock and every bit's word clock stop |

The tests and their helpers are static methods of one class (Bench) in link_tb: Verilator emits
each method once (it copies a plain task into every place that calls it), and the bench's runner
compiles that class without optimisation, as Verilator does its start-up code. The class sets the
APB bus and the answer wire's controls through copies that a module process drives on an event:
Verilator does not re-evaluate the RTL's combinational logic after a write made inside a class
method.

Tests (`signoff sim signoff/ashwire.toml logic --corner typ -j 1`, 2026-12-21, commit 3a4c9dc):
31 tests, 0 failures, 1 known miss (below); CPU time: lint and build 46.0 s, the tests 27.7 s,
73.7 s in all, with the machine's load average about 8 (four runs of nearly the same tree
earlier that day: 74.7, 81.5, 86.0 and 73.0 s). The bench before the tl tests and the leaner build (commit e6c4f9c,
27 tests), run the same way beside them: lint and build 121.7 s, the tests 33.7 s.

The build: one lint pass of both tops (-Wall, MULTITOP waived); Verilator's C++ in two units,
its fast classes at -Os and its slow classes with the class Bench without optimisation (a GCC
pragma at the top of that unit); Verilator's run-time library without optimisation but for its
scheduler (verilated_timing, -Os), which runs at every time step. A change of the bench that
makes Verilator define one function in two of its files that land in one unit fails the build.

| test | what it shows |
|---|---|
| dr1_tx_offsets | DR-1: TX reset at each of 16 bit offsets, skew 0..3 UI a bit: link up, 48 words on each bit equal to those sent |
| dr3_random_phases | DR-3: 4 runs of random clock and divider phases, skew 0..15 UI: no error counted at any code whose decisions can't be wrong (perr 0), every counted decision made at its step's codes and every calibration word at its trims, words equal; it reports the largest word delay met so far (1 of 5 in the run above) |
| dr5_centre_at_code0, dr5_centre_at_last_code | DR-5: eye centre planted at code 0 / 127: every chosen code within one code of an eye centre (also at +seed=1 to 100, largest 0.89 code: design failures, Logic) |
| dr9_case3_first_mission_word | DR-9, review case 3: data-valid on the first mission word on all 16 bits, none before |
| dr10_codes_on_bit_clock | DR-10: over a training, every change of a bit's codes and trims reaches the lane on a rising edge of that bit's own word clock, no code moves by more than 8 at once, every decision counted in the sweep was made at its step's codes, every word offset_cal counted at its step's trims |
| case1_pair_rule | review case 1: slicer_e's first window cut at code 0; slicer_o samples the UI after slicer_e's on every bit |
| case2_every_code_narrow_gap | review case 2: 128 codes swept once in order on both lines, every counted decision made at its step's codes; gaps of 1..3 codes kept |
| case4_watchdog | review case 4: no flag over 200 mission words; flag and link_err within 144 APB clocks of stopping the forwarded clock, in mission and in DESKEW |
| eb_code_walk | the elastic buffers under real phase movement: each bit's word clock moves with its e line's delay (1446 ps over the 127 codes, the deskew's range at slow); the buffers are restarted after the deskew's codes arrived (no code moved after the last restart); then, on a lane whose decisions can't be wrong at any code, every bit's codes walk 0, 127, 0 and back by override in mission: no word lost or wrong (757 words on each bit in the run above) |
| sideband_late_answer | the TX's answer to the first CmdPrbs held past PATTERN's time-out and sent just before the answer to the retry's CmdIdle: the RX waits for the answer that names CmdIdle; the link comes up after one retry |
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
| tl1_clock_stop_trained_below | rule 5: every bit's word clock stops above code 96; every bit trains below it at an eye centre, LOST_BITS names all 16, words equal, every code change on its bit's clock edge |
| tl1_clock_stop_named | rule 5: as above, and bit 6 has no window below code 97: training ends (error flag, DESKEW, reason 3) with bit 6 in FAIL_BITS and LOST_BITS, its codes 0 and its clock running; with the lane warm again a new training links, without a chip reset, and LOST_BITS reads 0 |
| tl1_recentre_clock_stop | rule 5 in mission: bit 4 trained hot near code 100; cooled (no edge above 96), its clock stops and its codes go to 0; a re-centre ends with bit 4 named (reason 3), codes 0, clock running; warm again, a new training links without a chip reset, and LOST_BITS reads 0 |
| tl2_cut_window_20_phases | rule 6: a range of 869 ps (73.1 codes a UI), windows of about 0.93 UI, the failing region planted at 20 phases across one UI over two trainings of 16 bits: every bit trains within one code of an eye centre, slicer_o one UI after slicer_e, words equal; it prints how many bits had a line with no complete window |

What the new tests can catch, each shown once by a changed copy of the tree built without lint
(`verilator --binary` as the bench does, one test, 2026-12-20; copies thrown away):
sideband_late_answer fails when train_seq takes any answer (the first build's behaviour: "it took
the late answer"); dr10_codes_on_bit_clock fails when bit_ctl_cdc puts out its RX-side register
(2252 changes off the bit's clock edge), when the next step's code is set four words before the
step ends instead of one (6224 swept decisions at another code), and when offset_cal ignores 4
words a step instead of 7 (165 calibration words at another trim); eb_code_walk fails when the word
clocks move by up to 9000 ps instead of 1446 (956 word errors). On 2026-12-21, the same way: with
bit_ctl_cdc's missing flop held at 0 the three tl1 tests fail (tl1_clock_stop_named: the training
ends in CAL on a time-out with bit 6 at codes 97/97 and its clock stopped, the lock-up of TL-1);
with deskew_engine's cut windows removed tl2_cut_window_20_phases fails (no link).

Known miss: offset_cal_within_1lsb (32 slicers, noise 0.4 LSB): a trim can land a few hundredths
of an LSB beyond one LSB from its planted offset (1.04 LSB on one slicer of 32 in the run above,
1.01 in the first build's run; it passed with 1.00 LSB on the bench of 2026-12-20, whose random
draws differ). The SAR of the shared interface (keep a bit while
the count stays on its starting side) ends at the code on the near side of the offset: the
residue is below one LSB only without noise, and with noise the last comparison can go the wrong
way when the offset lies just above a code. Rounding to the nearer code needs a seventh comparison,
which changes the shared interface; at the slicer's LSB (1.95 mV, the slicer cell's header) the
residue is about 2 mV against the 10 mV row.

Planted faults (tests/faults, each a [[fault]] on row logic_failures): offset_cal_sign_swapped
(the trim sign swapped) and prbs_check_stuck (every PRBS7 checker's error output at 0). Each
applied with `patch -p1` to a copy of this tree (commit 3a4c9dc) and run through the bench
(`python3 tb/run_logic.py OUT`), 2026-12-21: 27 of 31 tests fail with the sign swapped and 23 of
31 with the checkers stuck (23 and 19 of 27 before the four tl tests, 2026-12-20).

The training harness for the model: `make train-harness OUT=DIR` builds the same bench binary,
run as `DIR/obj/Vlink_tb +lane_dir=LANE +seed=N [+trace=FILE] [+cal_trace=FILE]`: one training on
the files of LANE (the four of the shared interface, and code_delay.hex when present); it prints
`train_word_clocks = N`, `train_error = 0|1` and a line a bit (`bit B code_e C code_o C trim_e T
trim_o T`). tb/example_lane is an example, generated by tb/make_example_lane.py (with a
code_delay.hex since this build); doc/plots/training_trace_example.png shows its sweep and SAR
traces for four bits (tb/plot_training.py, harness +seed=1, 2026-12-20; made-up lane figures, not
a model run).

## Open

- The phase windows of the codes and trims at the analog pins (constraints for the flow, 1) are
  written, not checked: no flow exists yet. The o group's window serves a trained sck_o - sck_e
  of 450 to 550 ps only; a wider range needs the latch or retiming inside the analog bit (the
  deskew or slicer cell), which the logic cannot provide from its word clock.
- The bench's stand-in applies a new code a word earlier than des2to8 does; the sweep's margin in
  hardware (2.5 ns, above) rests on the analysis of the cells' headers.
- The streaming pair search judges each finished window against the other line's latest finished
  window only (Training sequence, DESKEW); no test plants a map whose windows lie closer than a UI.
- The SAR's residue (known miss above).
- A line that loses its edges without stopping the word clock (the o line of a cold deskew)
  reads as failing codes, so a window next to those codes can look complete with a false edge:
  the logic cannot tell a dead line from a closed eye there. The deskew's own bias fix (every code
  passes its edge) removes the case; the stand-in stops only the word clock.
- Rule 6 needs a UI measured on some line of the slice. At a short range (869 ps) a line sees two
  complete failing regions only at about half of the bit phases, so a slice whose 32 lines all
  sit near one phase (bits matched to a small fraction of a UI) may measure none: then training
  fails on the bits without a complete pair unless SWEEP's UI field is set. The bench plants its
  phases spread over a UI.
- The mean UI of rule 6 takes every line with two complete failing regions; a line whose eye is
  split by a failing code measures a short UI and pulls the mean down. No test plants one.
- Verilator folded one bench figure to a constant (design failures, Logic); the bench's messages
  were checked against the generated C++ by hand, not by the runner.
