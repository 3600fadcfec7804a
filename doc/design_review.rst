Second review of the plan: cases and what was done
==================================================

Four cases found by reading the plan and the specification (nothing simulated by the reviewer).
Each was checked against the plan and, where a part exists, against the built lane. A case that
held for the plan is entered here in the project's words, with its state. The rules for the parts
not built yet are in the training description (doc/training.md) and the cases stand on
signoff/pending.

Case 1: both slicers of a bit centred on the same UI
----------------------------------------------------
Held for the plan. Training takes each slicer's earliest complete window on its own; with a window
edge near code 0 and some duty error, slicer_e can take the window one UI later while slicer_o takes
the first, so both sample the same UI (ck180 is already half a period after ck0), each reads no
errors, and ALIGN never finds the marker.

State: fixed in the lane's code choice, not built yet in the RTL. The lane script chooses the pair
of codes whose added delays differ by less than half a UI (model/lane.py, choose_codes); the rule
for the RTL is rule 1 of doc/training.md, and the duty error is part of the required range. Pending
as ``review2-case1``.

Case 2: the coarse sweep can step over the gap between eyes
-----------------------------------------------------------
Held for the plan. The 900 ps range assumed windows of at most 400 ps, which nothing bounds; with
every fourth code 60 ps apart at slow, a failing gap of about 40 ps can be missed, and the search
then centres on the data crossing. At fast a complete window could need 960 ps.

State: not built yet (RTL). Rule 2 of doc/training.md: every code swept once, no coarse pass. The
range half of the case is met by the built deskew: 1175 ps at fast, over 2 UI (benches/deskew.sp,
``signoff sim signoff/ashwire.toml deskew --corner fast``, 2026-12-19). Pending as
``review2-case2``.

Case 3: the first mission word can't be told from training words
----------------------------------------------------------------
Held for the plan. rx_ready reaches TX over the slow sideband some word clocks later; RX can't know
which marker is the last, nor whether mission data replaces or follows it, and mission data may
itself be 16'hFF00.

State: not built yet (RTL). Rule 3 of doc/training.md: one inverted marker, 16'h00FF, ends training
and RX raises data-valid on the next word. Pending as ``review2-case3``.

Case 4: time-outs stop when the forwarded clock is missing
----------------------------------------------------------
Held for the plan. The RX word clock comes from clkbuf's divider (cells/clkbuf.spice: ck250 is ck0
divided by four), so with no forwarded clock there are no word clocks, the time-outs never expire,
and software waits for ever.

State: not built yet (RTL). Rule 4 of doc/training.md: a watchdog on the APB clock. Pending as
``review2-case4``.
