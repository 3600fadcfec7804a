# ashwire review table

The project's record of the faults found in the plan (the plan's design review, DR-1 to DR-15) and
of the departures from the architecture's ports and cells. Each finding has the test or run that
shows it answered, its state, and, where it is not done, the piece of work that does it. Figures
name the run that made them; "pending" means not run yet, and such items stand in signoff/pending.

## Findings of the plan's review

| DR | finding | test or run | state |
|---|---|---|---|
| 1 | words can't be aligned | logic bench: TX reset at 16 bit offsets with 0 to 3 UI of skew, words equal after link-up | pending: the logic (RTL) is the next piece of work |
| 2 | replica reference offset untrimmed | rx_front mismatch deck (30 seeds x 3 corners, out - ref at zero input); lane calibration with the worst seeds, threshold error after the RTL's SAR <= 10 mV | part: txdrv has its idle state (benches/txdrv.sp prints i_idle_ua); the mismatch deck and the calibration run are pending (logic and model) |
| 3 | clock-domain hand-offs unsafe | ser8 reset: two ser8s from different states land together after one rstn (benches/ser8.sp, ck250_skew_ps); des2to8 at the end spacings (benches/des2to8.sp); training with random divider phases | done for ser8: two ser8s started from opposite states and released by one rstn send the same bits at all three corners (dr3_dout_mismatch 0 of 64 bits; ck250 skew 0.22/0.28/0.24 ps typ/slow/fast; `signoff sim signoff/ashwire.toml ser8 --corner X`, typ/slow/fast, 2026-12-20; rows dr3_ser8_reset and ser8_errors); des2to8 part: done (des2to8 reads every word right at sck_o - sck_e of 250, 500 and 750 ps: window_ok 1, errors 0 over 23 words at each corner; `signoff sim signoff/ashwire.toml des2to8 --corner X`, typ/slow/fast, 2026-12-20); training part pending (logic) |
| 4 | model agreement compares unlike eyes | model_agreement at three corners, deterministic replay of the lane's stimulus | pending: the model is the next piece of work |
| 5 | deskew range and step can't both close | deskew deck at three corners (rows deskew_step, deskew_range, deskew_monotonic, deskew_range_plan); training with the eye centre at code 0 and at the last code | done for the deskew: largest step 11.9/15.4/16.1 ps, range 1244/1446/1175 ps, smallest step 4.5/10.3/4.8 ps typ/slow/fast (`signoff sim signoff/ashwire.toml deskew --corner X`, typ/slow/fast, 2026-12-20); the range covers 2 UI at every corner; the training part is pending (logic) |
| 6 | latency misses the clock path (checked, not a fault) | the lane's latency row pairs each launch edge with the SR output of the same bit, at the code chosen | done: latency 0.90/1.08/0.78 ns typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X`, 2026-12-20), limit 1.5 ns at slow; each launch edge is paired with the SR output of the same bit at the codes chosen |
| 7 | sampling phase drifts after training | drift figure from the deskew bench; lane at slow with the code trained at fast | pending (logic and model; datasheet) |
| 8 | cal switch shorts live shared nets | the slicer has no cal switch (cells/slicer.spice); calibration in the driver's idle state, as DR-2 | part: no switch, idle state built; calibration run pending |
| 9 | no defined hand-over to mission data | logic bench checks the first mission word on all 16 bits | pending (logic) |
| 10 | deserialiser retiming gives false fails during the sweep | des2to8 retimed on the bit's own sck_e and sck_o; its bench passes over the whole range of sck_o - sck_e that training can give | done: window_ok 1 and errors 0 at typ, slow and fast (`signoff sim signoff/ashwire.toml des2to8 --corner X`, typ/slow/fast, 2026-12-20; rows dr10_des2to8_window and dr10_des2to8_errors) |
| 11 | the lane can't afford a transistor deskew sweep | the lane sets its codes from block measurements and names them in its log (lane_script.log) | done: codes (even, odd) 19/19, 42/42, 10/11 typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X`, 2026-12-20), from a deskew-alone table at nine codes and a run of the analog front; the slicers then sat 0.9/-3.7, -5.1/-8.7 and -3.6/-0.6 ps from the eye centre |
| 12 | even/odd skew from the clock lane's offset | clkbuf self-referenced; clkbuf with the clock lane's rx_front, 30 seeds x 3 corners, spacing error printed (bench clkbuf_rx_mm) | done: worst spacing error of 30 mismatch samples 16.8/23.2/15.5 ps typ/slow/fast, limit 25 ps (`signoff sim signoff/ashwire.toml clkbuf_rx_mm --corner X --samples 30`, 2026-12-20; row dr12_spacing); without mismatch 0.47/0.72/0.23 ps (`signoff sim signoff/ashwire.toml clkbuf --corner X`, 2026-12-20) |
| 13 | crosstalk onto the forwarded clock | clock trace between grounded shields (lane/chan3mm.sp, chan3mm_clock); the lane prints the spread of sck_e edges (sck_e_spread_ps) | done: sck_e edges spread 1.22/1.26/1.48 ps over the checked run typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X`, 2026-12-20), with both data aggressors switching |
| 14 | random aggressor alignment makes the eye optimistic | the lane's two aggressors carry the victim's pattern inverted, from its own dout (lane/lane_top.sp) | done: the lane's rows run with the inverted aggressors: 0 errors in 264 bits, eye 399/361/398 mV x 0.93/0.86/0.94 UI typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X`, 2026-12-20) |
| 15 | RGC headroom at 1.14 V | rx_front_ac prints i2r2_v, gm2r2 and m1_margin_v from .op at each corner | done: I2*R2 0.420/0.387/0.487 V, gm2*R2 5.52/4.55/6.57, M1 drain margin 0.282/0.220/0.352 V typ/slow/fast (`signoff sim signoff/ashwire.toml rx_front_ac --corner X`, typ/slow/fast, 2026-12-20; rows dr15_i2r2, dr15_gm2r2, dr15_m1_margin) |

## Departures from the architecture's ports and cells

| cell or level | architecture | built | why |
|---|---|---|---|
| des2to8 | ports `de do ck rstn q0..q7 ck250` | ports `de do cke cko rstn q0..q7 ck250` | each decision is retimed on the clock that made it (DR-10): de on sck_e's falling edge, do on sck_o's, then do into the sck_e domain; one clock could not retime do safely over the 250 to 750 ps spacing that training gives |
| rx_front | a gain stage on the main path and a replica of all of it giving ref | one resistively loaded differential pair between the main RGC's R1 node and a quarter-current replica RGC's (filtered by 0.49 pF): out and ref are the pair's two outputs | a common-source stage's gate moves 0.2 V over the corners, which moves its current about 3 times, so its output common mode could not stay in 0.65 to 1.0 V; the pair holds 0.79 to 0.81 V (vout_cm_v 0.805/0.792/0.806 V typ/slow/fast, `signoff sim signoff/ashwire.toml rx_front_ac --corner X`, 2026-12-20). out and ref each carry half of out - ref; the replica's offset against the main path is still trimmed through the whole path (DR-2) |
| clock lane | clkbuf takes the clock lane's rx_front out | the same; out alone carries about +-100 mV at 1 GHz (half of out - ref: out - ref is -208/+211 mV at +-0.2 mA DC, same rx_front_ac run at typ) | clkbuf is self-referenced (DR-12), so it takes out alone; it was designed and run down to +-100 mV (the figures in the clkbuf cell's header, bench clkbuf, 2026-12-19) |
| clkbuf | self-referenced first stage, phase split, /4 | the same, plus a slow duty servo (RC means of ck0 and ck180 trimming the first stage) | mismatch gave a spacing sigma of 13 ps without it, 6.5 ps with it (typ, 20 seeds, scratch runs; the signed-off figure is row dr12_spacing) |
| ser8 | words captured on ck250 | d0..d7 may change from a rising edge of ck250 to 1.5 ns after it; the cell captures them internally 2.3 to 3.4 ns after that edge (the ser8 cell's header, from bench ser8, 2026-12-19) | the leaner cell (172 transistors, from 506) captures in ck1g half-cycles gated by its own divider; the window the RTL sees is unchanged |
| lane top | spine and 16 deskew pairs as load | the spine as 170 fF a phase (estimate, lumped) and the other 15 bits' deskew inputs as 15 times the input capacitance the lane script measures at the corner | instantiating 15 more deskews would add about 5,700 transistors to the lane run |

## The lane's codes (DR-11)

Until the RTL's training runs on the model, the lane sets its deskew codes from block measurements
at its corner (model/lane.py): the eye centre at the slicer input and ck0's phase from a run of the
analog front (drivers fed with ideal edges where ser8's dout puts them), and the deskew's
code-to-delay table from a deskew-alone run at nine codes. The two codes are chosen as a pair whose
added delays differ by less than half a UI, so the two slicers sample different UIs. The lane's log
(lane_script.log in the run folder) names the codes and why; the lane prints the sampling offsets it
got (sample_offset_e_ps, sample_offset_o_ps).
