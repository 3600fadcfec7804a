# Training and logic: rules the RTL keeps

The training sequencer, PRBS checker, offset calibration, deskew control and registers are in
rtl/ (SystemVerilog; doc/logic.md describes them); the architecture's "Training and logic" section
is their plan. These rules come from reviews of that plan and bind the RTL. The logic bench
(``signoff sim signoff/ashwire.toml logic``) tests each: rule 1 by case1_pair_rule, rule 2 by
case2_every_code_narrow_gap, rule 3 by dr9_case3_first_mission_word, rule 4 by case4_watchdog
(2026-12-20: 27 tests, 0 failures).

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
