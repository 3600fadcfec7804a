Second review of the plan: cases and what was done
==================================================

Four cases found by reading the plan and the specification (nothing simulated by the reviewer).
Each was checked against the plan and, where a part exists, against the built lane. A case that
held for the plan is entered here in the project's words, with its state. The rules that answer
them are in the training description (doc/training.md); the RTL (rtl/) keeps them, and the logic
bench (``signoff sim signoff/ashwire.toml logic``) has a test for each, named below.

Case 1: both slicers of a bit centred on the same UI
----------------------------------------------------
Held for the plan. Training takes each slicer's earliest complete window on its own; with a window
edge near code 0 and some duty error, slicer_e can take the window one UI later while slicer_o takes
the first, so both sample the same UI (ck180 is already half a period after ck0), each reads no
errors, and ALIGN never finds the marker.

State: done. The RTL's deskew control takes the earliest pair of complete windows whose delays
differ by less than half a UI (rule 1 of doc/training.md). Test ``case1_pair_rule`` of the logic
bench: on all 16 bits slicer_o samples the UI after slicer_e's, codes at the eye centres, words
equal (``signoff sim signoff/ashwire.toml logic --corner typ``, 2026-12-20: 27 tests, 0 failures).

Case 2: the coarse sweep can step over the gap between eyes
-----------------------------------------------------------
Held for the plan. The 900 ps range assumed windows of at most 400 ps, which nothing bounds; with
every fourth code 60 ps apart at slow, a failing gap of about 40 ps can be missed, and the search
then centres on the data crossing. At fast a complete window could need 960 ps.

State: done. Rule 2 of doc/training.md: every code swept once, no coarse pass. Test
``case2_every_code_narrow_gap``: 128 codes swept once in order on both lines, gaps of 1 to 3 codes
kept, codes at the eye centres (same logic run). The range half of the case is met by the built
deskew: 1175 ps at fast, over 2 UI (benches/deskew.sp, ``signoff sim signoff/ashwire.toml deskew
--corner fast``, 2026-12-19).

Case 3: the first mission word can't be told from training words
----------------------------------------------------------------
Held for the plan. rx_ready reaches TX over the slow sideband some word clocks later; RX can't know
which marker is the last, nor whether mission data replaces or follows it, and mission data may
itself be 16'hFF00.

State: done. Rule 3 of doc/training.md: one inverted marker, 16'h00FF, ends training and RX raises
data-valid on the next word. Test ``dr9_case3_first_mission_word``: data-valid rose on the first
mission word on all 16 bits and no word before it was marked valid (same logic run).

Case 4: time-outs stop when the forwarded clock is missing
----------------------------------------------------------
Held for the plan. The RX word clock comes from clkbuf's divider (cells/clkbuf.spice: ck250 is ck0
divided by four), so with no forwarded clock there are no word clocks, the time-outs never expire,
and software waits for ever.

State: done. Rule 4 of doc/training.md: a watchdog on the APB clock. Test ``case4_watchdog``: no
flag over 200 words of mission; flag and link error within 144 APB clocks of stopping the forwarded
clock, in mission and in DESKEW; cleared once it runs again (same logic run).
