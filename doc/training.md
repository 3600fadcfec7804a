# Training and logic: rules the RTL keeps

The training sequencer, PRBS checker, offset calibration, deskew control and registers are in
rtl/ (SystemVerilog; doc/logic.md describes them); the architecture's "Training and logic" section
is their plan. These rules come from reviews of that plan and bind the RTL. The logic bench
(``signoff sim signoff/ashwire.toml logic``) tests each: rule 1 by case1_pair_rule, rule 2 by
case2_every_code_narrow_gap, rule 3 by dr9_case3_first_mission_word, rule 4 by case4_watchdog,
rule 5 by tl1_clock_stop_trained_below, tl1_clock_stop_named and tl1_recentre_clock_stop, rule 6 by
tl2_cut_window_20_phases (doc/logic.md, "Bench and harness", has the runs).

1. **The two slicers of a bit train as a pair.** Each slicer's error map is swept on its own, but
   the chosen codes are the earliest pair of complete windows, one per slicer, whose deskew delays
   differ by less than half a UI; otherwise both slicers can sample the same UI (ck180 already lies
   half a period after ck0) while each reads no errors, and every other bit is lost. The required
   deskew range includes the forwarded clock's duty error. (Second review, case 1.)
2. **No coarse sweep.** Every one of the 128 codes of each line is swept once (8 + 4 words a code:
   120 + 1536 + 64 = 1720 word clocks in all in the plan; the built RTL's count, 1863 to 1869 on
   its example lane, is in doc/logic.md, "Word budget"), so a gap between eyes narrower than four codes can't
   be stepped over and a window centred on the data crossing. The deskew range is at least 2 UI at
   the fast corner (the built deskew gives 1175 ps there: benches/deskew.sp, fast). (Second review,
   case 2.)
3. **Training ends with one inverted marker.** After ALIGN and the PRBS check, TX ends training with
   one marker word 16'h00FF on all 16 bits; the word after it is the first mission word, and RX
   raises a data-valid output with it, so the user receives exactly the words sent, from the first.
   (Second review, case 3; the plan's DR-9 hand-over "at the next marker" left the first word
   undefined.)
4. **A watchdog on the APB clock.** The RX word clock exists only while the forwarded clock
   arrives, so time-outs counted in word clocks never expire when the clock is missing (TX held in
   reset, an open clock bump). A watchdog counted on the APB clock checks that the RX word clock
   toggles and sets the error flag if it does not. (Second review, case 4.)
5. **No code needs a clock from the line it sets to be undone.** A bit's word clock comes through
   its own e line, and a cold deskew passes no edge above about code 96, so a code can stop the
   clock that would carry the next code (review of the trained lane, TL-1). bit_ctl_cdc therefore
   watches the word clock from the RX side: when it has not run for 8 RX word clocks, the bit
   side is reset asynchronously to codes 0 and trims 0, and the reset is released on the word
   clock once that clock runs again. In a sweep, a bit whose clock went missing ends its search
   at the last code swept with the clock running: codes from the lost one up are unknown, neither
   passing nor failing, so a window cut there is incomplete. The bit stays at code 0 for the rest
   of the sweep, and takes the codes it found below the loss or, with none, code 0 and its fail
   bit. Outside a sweep it stays at code 0 until the next sweep or an override write. LOST_BITS
   names every bit whose clock went missing. In normal operation codes still change only on an
   edge of the bit's own word clock (DR-10), in steps of at most 8 codes.
6. **A window cut by an end of the sweep still places the eye centre.** The deskew's range can be
   as short as 869 ps (ss, 125 C with the fast corner's passives): against 1 UI plus a window of
   up to 0.94 UI plus a failing code on each side, so at 15 to 20 % of bit phases no complete
   window fits (TL-2). Windows repeat every UI, so when a full training finds no pair of complete
   windows on a bit, its lines' cut windows are placed from a complete failing region and the UI
   in codes: the window cut by code 0 is centred half a UI below the middle of the line's first
   complete failing region, the window cut by the sweep's end half a UI above it. A cut window
   counts only when its centre lies inside the sweep (and below a lost code), in the run of
   passing codes that the cut holds. The pair rule and the earliest pair (rule 1) apply to cut and
   complete windows alike, and a centre exactly between two codes takes the code towards the
   failing code with fewer errors, as a complete window does. The UI in codes is the mean, over
   every line of the 16 bits that shows two complete failing regions in the sweep, of the distance
   between their middles (every bit's deskew is the same cell, so a code is the same delay on every
   line to within mismatch). With no such line the SWEEP register's UI field is used; it is 0
   after reset, and then no cut window is placed: the bit fails with reason 3 and its fail bit,
   never a guess. A re-centre keeps its own rule (the complete window that holds the trained code).
