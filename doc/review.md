# ashwire review table

The project's record of the faults found in the plan (the plan's design review, DR-1 to DR-15) and
of the departures from the architecture's ports and cells. Each finding has the test or run that
shows it answered, its state, and, where it is not done, what stays open. Figures
name the run that made them; "pending" means not run yet, and such items stand in signoff/pending.

## Findings of the plan's review

| DR | finding | test or run | state |
|---|---|---|---|
| 1 | words can't be aligned | logic bench: TX reset at 16 bit offsets with 0 to 3 UI of skew, words equal after link-up | done: test dr1_tx_offsets, every link up and 48 words on each of 16 bits equal (`signoff sim signoff/ashwire.toml logic --corner typ`, 2026-12-20: 27 tests, 0 failures) |
| 2 | replica reference offset untrimmed | slicer_offset bench: rx_front into the slicers with no line current (the driver's idle state), 30 mismatch samples a corner: out - ref, the path's threshold at code 0 and after offset_cal's SAR (rtl/offset_cal.sv under Icarus in the bench), limit 10 mV | done: trimmed threshold worst of 30 samples 3.88/2.50/4.13 mV typ/slow/fast (limit 10), raw path threshold up to 46.2/40.7/51.6 mV, out - ref sigma 13.7/11.1/16.0 mV, the slicer's own sigma 10.4/9.6/10.2 mV (bench slicer_offset in `.ci/run` on a clean clone of commit b8a2348, 2026-12-21 (the run stopped after the lane failed; slicer_offset had finished its 90 samples), 30 samples a corner); with the slicer's resistor-string trim, monotonic by construction (cells/slicer.spice); the switched trim it replaces reached 12.13 mV (doc/failures.md, slicer) |
| 3 | clock-domain hand-offs unsafe | ser8 reset: two ser8s from different states land together after one rstn (benches/ser8.sp, ck250_skew_ps); des2to8 at the end spacings (benches/des2to8.sp); training with random divider phases | done: two ser8s started from opposite states and released by one rstn send the same bits at all three corners (dr3_dout_mismatch 0 of 64 bits; ck250 skew 0.22/0.28/0.24 ps typ/slow/fast; `signoff sim signoff/ashwire.toml ser8 --corner X`, 2026-12-20; rows dr3_ser8_reset and ser8_errors); des2to8 reads every word right at sck_o - sck_e of 250, 500 and 750 ps (window_ok 1, errors 0 over 23 words at each corner; `signoff sim signoff/ashwire.toml des2to8 --corner X`, 2026-12-20); training: test dr3_random_phases, 4 runs of random phases and skew, no error at any code inside the eye, words equal (`signoff sim signoff/ashwire.toml logic --corner typ`, 2026-12-20: 27 tests, 0 failures) |
| 4 | model agreement compares unlike eyes | model_agreement at three corners, deterministic replay of the lane's stimulus | done: the model replays the lane's own PRBS7 bits from the same start, aggressors inverted, measured by the lane's eye function on the same grid; model_eye_err_pct 1.04/0.32/1.12 % typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X -j 1` on commit c0cc3b4, 2026-12-21); tests/test_model_stateye.py: the statistical path with noise and jitter off gives the deterministic eye |
| 5 | deskew range and step can't both close | deskew deck at three corners (rows deskew_step, deskew_range, deskew_monotonic, deskew_range_plan); training with the eye centre at code 0 and at the last code | done for the deskew: largest step 11.9/15.4/16.1 ps, range 1244/1446/1175 ps, smallest step 4.5/10.3/4.8 ps typ/slow/fast (`signoff sim signoff/ashwire.toml deskew --corner X`, 2026-12-20); training: tests dr5_centre_at_code0 and dr5_centre_at_last_code, every chosen code within one code of an eye centre (`signoff sim signoff/ashwire.toml logic --corner typ`, 2026-12-20: 27 tests, 0 failures); since the deskew's choice between a window's two middle codes follows the error counts of its edge codes (doc/failures.md, logic: "DR-5's one-code check was marginal"), every chosen code lies within 0.89 code of its eye centre over +seed=1 to 100, 200 runs (14 over one code with the former floor rule; a probe copy of the logic bench outside the repository that prints each distance, 2026-12-20) |
| 6 | latency misses the clock path (checked, not a fault) | the lane's latency row pairs each launch edge with the SR output of the same bit, at the code chosen | done: latency 0.92/1.12/0.80 ns typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X -j 1` on commit c0cc3b4, 2026-12-21), limit 1.5 ns at slow; each launch edge is paired with the SR output of the same bit at the codes chosen |
| 7 | sampling phase drifts after training | drift figure of the clock path at a fixed code; lane at slow with the code trained at fast | part: bench clkpath_drift (rows dr7_drift_vdd and dr7_drift_temp, reported) gives the phase move at code 64: -40 to 125 C -226.2/-223.6/-160.0 ps, 1.14 to 1.26 V -455.2/-737.9/-338.3 ps typ/slow/fast (`signoff sim signoff/ashwire.toml clkpath_drift --corner X`, 2026-12-20; the slow supply move read in three 40 mV steps, the typ and fast figures from the deck's first version, which read it in one step); the RTL re-centres on request (test recentre, `signoff sim signoff/ashwire.toml logic --corner typ`, 2026-12-20: 27 tests, 0 failures); the re-centring interval goes in the datasheet; the lane at slow with the code trained at fast is not run; on the present cells (the current-mode deskew line, clkbuf's servo with its slow path): dr7_vdd -75.6/-113.9/-62.2 ps, dr7_temp -117.3/-90.8/-100.8 ps typ/slow/fast (`signoff sim signoff/ashwire.toml clkpath_drift --corner X -j 1` on commit c0cc3b4, 2026-12-21; 873/857/879 CPU s) |
| 8 | cal switch shorts live shared nets | the slicer has no cal switch (cells/slicer.spice); calibration in the driver's idle state, as DR-2 | done: no switch on inp or inn; the slicer_offset bench calibrates through the whole path with no line current (DR-2's row for its figures) |
| 9 | no defined hand-over to mission data | logic bench checks the first mission word on all 16 bits | done: test dr9_case3_first_mission_word, data-valid on the first mission word on all 16 bits and on no word before it (`signoff sim signoff/ashwire.toml logic --corner typ`, 2026-12-20: 27 tests, 0 failures) |
| 10 | deserialiser retiming gives false fails during the sweep | des2to8 retimed on the bit's own sck_e and sck_o; its bench passes over the whole range of sck_o - sck_e that training can give | done: window_ok 1 and errors 0 at typ, slow and fast (`signoff sim signoff/ashwire.toml des2to8 --corner X`, typ/slow/fast, 2026-12-20; rows dr10_des2to8_window and dr10_des2to8_errors) |
| 11 | the lane can't afford a transistor deskew sweep | the RTL trains the model's 16 bits (Verilator, at the corner); the lane runs its transistor deck with the codes and trims training chose for its bit | done: codes (even, odd) and trims 38/39 and 32/0, 73/73 and 32/0, 56/56 and 32/0 (trim 32: sign bit alone, no trim; the lane's bit carries no mismatch) typ/slow/fast, trained in 1860/1860/1863 word clocks (`signoff sim signoff/ashwire.toml lane --corner X -j 1` on commit c0cc3b4, 2026-12-21); the slicers then sat -4.8/+1.2, +12.5/+9.7, +12.7/+9.7 ps from the eye centre |
| 12 | even/odd skew from the clock lane's offset | clkbuf self-referenced; clkbuf with the clock lane's rx_front, 30 seeds x 3 corners, spacing error printed (bench clkbuf_rx_mm) | done: clkbuf's duty servo has a second, slow correction path (self-reference 2.2 ns) and first inverters at wp = 6u; worst spacing error of 30 mismatch samples 11.44/16.50/10.17 ps typ/slow/fast, limit 25 (`signoff sim signoff/ashwire.toml clkbuf_rx_mm --corner X --samples 30 -j 2`, 2026-12-21; slow on branch h-dr12's final cell, typ and fast on the merged cells); 20.7/33.8/17.4 ps before (2026-12-20); cost: each phase's duty error 20.0 ps at slow and 8.2 ps at fast, settling 13.3/16.3/11.3 ns (clkbuf bench, 2026-12-21; pending clkbuf-duty, clkbuf-settle); with the fast corner's passives at slow (issue 5) 7 of 30 samples fail on the present cell: five run the servo in a limit cycle and two never start the clock (run.sp copies with the passives swapped, 2026-12-22; doc/failures.md, clkbuf; pending dr12-bcs-crossing), while ff with the slow corner's passives meets in 29 samples (worst 6.8 ps; sample 15's copy found no operating point) |
| 13 | crosstalk onto the forwarded clock | clock trace between grounded shields (lane/chan3mm.sp, chan3mm_clock); the lane prints the spread of sck_e edges (sck_e_spread_ps) | done: sck_e edges spread 1.65/2.09/1.55 ps over the checked run typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X -j 1` on commit c0cc3b4, 2026-12-21), with both data aggressors switching |
| 14 | random aggressor alignment makes the eye optimistic | the lane's two aggressors carry the victim's pattern inverted, from its own dout (lane/lane_top.sp); the model's statistical eye takes both aggressors' random bits at 8 launch phases and keeps the worst | done: the lane's rows run with the inverted aggressors: 0 errors in 264 bits, eye 380 x 0.94, 345 x 0.91, 380 x 0.94 mV x UI typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X -j 1` on commit c0cc3b4, 2026-12-21); the model's worst-case eye 361/325/369 mV and 1e-12 eye 347/313/355 mV (same runs) |
| 15 | RGC headroom at 1.14 V | rx_front_ac prints i2r2_v, gm2r2 and m1_margin_v from .op at each corner, and at -40 and 125 C, 1.14 and 1.26 V (rows *_range) | done: I2*R2 0.512/0.477/0.581 V, gm2*R2 6.37/4.86/7.96, M1 drain margin 0.577/0.467/0.666 V typ/slow/fast; worst over the range I2*R2 0.318 V (ss, 1.14 V, -40 C), gm2*R2 4.86, margin 0.467 V (`signoff sim signoff/ashwire.toml rx_front_ac --corner X`, 2026-12-20; rows dr15_i2r2, dr15_gm2r2, dr15_m1_margin and their _range rows) |

## Findings of the built lane's review (FL-1 to FL-7)

| FL | finding | test or run | state |
|---|---|---|---|
| 1 | rx_front's stack fails DR-15 cold and hot | rx_front re-centred; rows dr15_i2r2, dr15_gm2r2, dr15_m1_margin and rgc_zin at each corner and, as their _range rows, at -40 and 125 C with 1.14 and 1.26 V | done: worst over the range I2*R2 0.318 V, gm2*R2 4.86, M1 margin 0.467 V, Zin 44.0 Ohm (ss, 1.14 V, 125 C; limit 50) (`signoff sim signoff/ashwire.toml rx_front_ac --corner X`, 2026-12-20); Zin 27.5/44.0/17.8 Ohm typ/slow/fast, on the schematic; with the passives against the transistors (issue 5: ss with res_bcs/cap_bcs, ff with res_wcs/cap_wcs; run.sp copies of `signoff sim signoff/ashwire.toml rx_front_ac --corner X -j 1`, ngspice -b, 2026-12-21): Zin 35.4/22.1 Ohm, I2*R2 0.446/0.602 V, gm2*R2 4.48/8.49, M1 margin 0.441/0.679 V, all met |
| 2 | the driver is measured at a pad voltage the link never has | benches/txdrv_rx.sp (into rx_front through the 3 mm channel) and benches/txdrv_dc.sp (pad held at 0.23 to 0.40 V), three corners and -40/125 C x 1.14/1.26 V; rows txdrv_imbalance_rx(_range), txdrv_imbalance_pad_range(_at), txdrv_zout(_range) | part: the driver's N half is a regulated cascode now; into rx_front 0.25/0.17/1.03 % typ/slow/fast, over the pad range 0.90/1.82/1.52 %, Zout 2.97/2.37/2.93 kOhm; missed at 125 C: 2.77/2.86 % into rx_front (ff, 1.14/1.26 V, pad 0.240/0.254 V), 2.2 to 3.4 % over the pad range (`signoff sim signoff/ashwire.toml txdrv_rx` and `txdrv_dc --corner X`, 2026-12-20); the new rx_front holds the pad at 0.240 to 0.381 V over the range; the driver's start-up (rows txdrv_startup(_range), limit 30 ns): 90 % of both currents after 19.15/25.77/10.15 ns typ/slow/fast, at most 26.07 ns (ff, 125 C, 1.14 V) (`signoff sim signoff/ashwire.toml txdrv_pwrup --corner X -j 1`, 2026-12-20), with the P output's ties released on the kick and a switched start-up booster on the N cascode's gate; its three attempts in doc/attempts/txdrv_startup-1 to -3; cascoded boosters (branch h-txhot) met both imbalance rows at every corner and at case (at most 1.43 % into rx_front, 1.64 % over the pad range, 2026-12-21; doc/attempts/txdrv_imbalance_rx_range-1, -2), but the whole lane then found no operating point at typ and fast (CI of commit b8a2348), so the cell is the earlier one |
| 3 | supply noise reaches the slicer amplified | rx_front's replica filter Cf to vdd; rx_front_ac prints out - ref per volt of vdd and of ground at 100 MHz, 500 MHz and 1 GHz; rx_front_ripple: PRBS7 through the channel into rx_front with and without 10 mV tones on the RX supply | done for the front end: psr_vdd 0.16/0.97/2.04 and psr_gnd 0.49/2.41/4.88 at 100 MHz/500 MHz/1 GHz (typ; the first cut 1.11/2.38/2.22 for vdd) (`signoff sim signoff/ashwire.toml rx_front_ac --corner X`, 2026-12-20); the eye at out - ref closes from 381.5 to 345.5 mV with the ripple (`signoff sim signoff/ashwire.toml rx_front_ripple --corner typ`, 2026-12-20; doc/plots/rx_front_ripple_slow.png for slow); the whole lane with supply ripple is not run (the clock path's part is FL-4) |
| 4 | the clock path is long and moves with its supply | bench clkpath: sck's move per mV of clkbuf's and of the deskew's supply, codes 0, 64, 127, and the data path's for reference; row fl4_clock_supply (10 mV, limit 15 ps) | done: 6.49/11.68/4.79 ps per 10 mV typ/slow/fast (limit 15) with the current-mode deskew line fed by two phases and clkbuf's servo with its slow path (`signoff sim signoff/ashwire.toml clkpath --corner X -j 1` on the present cells, 2026-12-21); the deskew -0.25 to -0.58 ps/mV, clkbuf -0.11 to -0.64; four attempts recorded (doc/attempts/fl4_clock_supply-1 to -4); at the crossing of ss with -40 C the line lost the clock above about code 96 (2026-12-21); with the deskew's reference on rsil and rppd (doc/failures.md, deskew) 10.98 ps there (row fl4_clock_supply_cold; `signoff sim signoff/ashwire.toml clkpath --corner slow --at temp=-40 -j 1`, 2026-12-22), and the deskew passes every code of both lines with no stray edge (rows deskew_cold_edges, _step, _monotonic, _range) |
| 5 | rx_front leans on 14 to 24 um fingers | rx_front with fingers of 10 um or less (cells/rx_front.spice) and the rows of FL-1 | done: every device at 10 um fingers or less; the rows of FL-1 hold |
| 6 | the lane ramps the slicers' supply, which a trimmed lane can't afford | the slicers and the clock lane start from their operating point (model/lane.py, full_run) | done: the trim rails sit at their level from t = 0 (h1 - l1 21.909 mV at 0, 21.911 mV at 14 ns); at trims +5/-5 the thresholds are +12.6/-10.3 mV, at 0/0 +1.5/+1.8 mV (threshold ramps at the pad, scratch runs of full_run at typ with the first rx_front, 2026-12-20); the lane runs at the trims training chose |
| 7 | the lane's cost leaves no room | profile of the lane run; solver options tried against a tighter reference and kept only where sck's edges did not move; settling from operating points | part: 5.5/5.1/6.0 CPU s a bit typ/slow/fast (`signoff sim signoff/ashwire.toml lane --corner X -j 1` on commit c0cc3b4, 2026-12-21); what was tried is in doc/failures.md (lane script); the 3 CPU s a bit aimed at is not reached; each bench's CPU time is in README; slicer_offset profiled (typ sample 1: dc 7.2, code0 51.7, cal 112.5, trimmed 37.0 CPU s; signoff sim signoff/ashwire.toml slicer_offset --corner typ --samples 2 -j 1, 2026-12-21); kept: code0's operating point from the dc run's node voltages (under 2 % of a sample's iterations, figures unchanged); a 33 % cut of the calibration run moved codes on typ samples 3 and 4 and is not kept (doc/failures.md, slicer_offset bench) |

## Findings of the review of the trained lane (TL-1 to TL-6)

| TL | finding | test or run | state |
|---|---|---|---|
| 1 | a slicer clock that stops freezes its own code | the deskew bench at ss, 1.14 V, -40 C (rows deskew_cold_edges, deskew_cold_step, deskew_cold_monotonic, deskew_cold_range) and the clock path there (row fl4_clock_supply_cold); logic-bench tests tl1_clock_stop_trained_below, tl1_clock_stop_named, tl1_recentre_clock_stop | done: with the deskew's reference on rsil and rppd every code of both lines passes its edge there, no stray edge, step 9.75 ps, range 1042 ps (`signoff sim signoff/ashwire.toml deskew --corner slow --at temp=-40 -j 1`, 2026-12-22), FL-4 10.98 ps (`signoff sim signoff/ashwire.toml clkpath --corner slow --at temp=-40 -j 1`, 2026-12-22); the bit side returns to code 0 when its word clock is missing and training names the bit (rtl/bit_ctl_cdc.sv, LOST_BITS); the three tests pass (`signoff sim signoff/ashwire.toml logic`, 2026-12-22: 31 tests, 0 failures, 1 known miss) |
| 2 | the deskew range is too short for the complete-window search | logic-bench test tl2_cut_window_20_phases; the deskew bench at ff, 1.14 V, 125 C | done in the logic: the search places the centre from a cut window; the test passes (same logic run); the range stays under the plan's 900 ps at ff, 1.14 V, 125 C (881.5 ps) and at ss, 125 C with the fast corner's passives (865.4 ps) (pending deskew-crossing-ff-125) |
| 3 | the model's eye is wider in time than the transistors' | row model_width_agreement (the replay's eye width against the lane's, 0.02 UI, three corners); model/edges.py carries the receiver's rising and falling responses | done: 0.002/0.008/0.004 UI typ/slow/fast; model eye at 1e-12 347 x 0.86, 311 x 0.83, 355 x 0.86 mV x UI; timing margin 0.78/0.74/0.81 UI (`signoff sim signoff/ashwire.toml lane --corner X -j 1`, 2026-12-22) |
| 4 | the trim range loses slices to yield | the slicer's trim against five sigma of the combined offset; a make target for the slices' yield | open: trim +-61.0/+-60.3/+-61.4 mV against about 86/73/95 mV (pending tl4-trim-range) |
| 5 | the sign-off costs about 40,000 CPU s | `.ci/run` within 30 minutes on 8 cores, `signoff run` at most 12,000 CPU s | open: about 88 minutes (pending tl5-signoff-cpu); the lane's transistor part now 2.95/2.87/3.86 CPU s a bit (pending fl7-lane-cpu) |
| 6 | faults: a circuit fault that a row of the model catches; the layout's | fault slicer_trim_sign_swapped (tests/faults/), aimed at the row training | done for the circuit fault (faults 4 of 4 caught in `.ci/run` on a clean clone of commit 572b526, 2026-12-22); the layout's comes with the layout (pending layout-fault) |

## Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges
allow beside the locked corners: ss with -40 C and ff with 125 C at 1.14 V, and the passives against
the transistors (ss, 1.14 V, 125 C with the fast corner's res_bcs/cap_bcs; ff, 1.26 V, -40 C with the
slow corner's res_wcs/cap_wcs). A crossing that a row of the configuration holds is named by its row.
"Copy" means the run.sp of the corner's `signoff sim` run rerun by ngspice -b with the passives
swapped; a cell that names only a date was run as `signoff sim signoff/ashwire.toml BENCH --corner slow
--at temp=-40` or `--corner fast --at temp=125 --at vdd=1.14` (with -j 1 or -j 4; 30 samples for
clkbuf_rx_mm); the driver's and rx_front's *_range rows were read from `.ci/run` on a clean clone of
commit 007acc2 (2026-12-22).

| block (bench) | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ss, 125 C, passives bcs | ff, -40 C, passives wcs |
|---|---|---|---|---|
| ser8 (ser8) | every row met (`--corner slow --at temp=-40`, 2026-12-21) | every row met (`--corner fast --at temp=125 --at vdd=1.14`, 2026-12-21) | no kit passive in the cell | no kit passive in the cell |
| des2to8 (des2to8) | every row met (2026-12-21) | every row met (2026-12-21) | no kit passive in the cell | no kit passive in the cell |
| txdrv (txdrv_dc, txdrv_rx, txdrv_pwrup) | rows *_range at each corner: met | rows *_range: imbalance into rx_front 2.77/2.86 % at 1.14/1.26 V and over the pad range up to 3.38 %, missed (pending txdrv_imbalance_rx_range, txdrv_imbalance_pad_range_at) | imbalance 5.19 %, output impedance 1.46 kOhm, missed; start-up 29.07 ns (copies, 2026-12-22; pending txdrv-crossing) | imbalance 1.94 %, start-up 18.30 ns, met (copies, 2026-12-22) |
| rx_front (rx_front_ac) | rows dr15_*_range and rgc_zin_range at each corner: met | the same rows: met | every condition of the bench met; I2*R2 0.300 V at -40 C, 1.14 V (limit 0.3), Zin at most 35.4 Ohm (copies, 2026-12-22) | every condition met; Zin at most 35.2 Ohm, I2*R2 at least 0.492 V (copies, 2026-12-22) |
| slicer (slicer) | met (2026-12-21) | met (2026-12-21) | met (copy, 2026-12-21) | met (copy, 2026-12-21) |
| deskew (deskew) | rows deskew_cold_*: every code passes its edge, step 9.75 ps, range 1042 ps (2026-12-22) | step 8.2 ps, no stray edge, range 881.5 ps: deskew_range met, under the plan's 900 (pending deskew-crossing-ff-125) | step 8.2 ps, no stray edge, range 865.4 ps (copy, 2026-12-22; same pending row) | step 10.43 ps, smallest step 6.5 ps, range 1091 ps, no stray edge (copy, 2026-12-22) |
| clkbuf (clkbuf) | spacing 0.21 ps, duty error 18.95 ps, settling 17.25 ns (2026-12-22) | spacing 0.24 ps, duty error 11.05 ps, settling 11.25 ns (2026-12-22) | by clkbuf_rx_mm | by clkbuf_rx_mm |
| clkbuf with the clock lane (clkbuf_rx_mm, 30 samples) | 11.24 ps, no stray edge (2026-12-22) | 19.33 ps, no stray edge (2026-12-22) | 7 of 30 samples fail: 5 limit cycles, 2 clocks that never start (copies, 2026-12-22; pending dr12-bcs-crossing) | 29 samples, worst 6.84 ps; sample 15 finds no operating point, and with rshunt = 10 GOhm 2 ps (copies, 2026-12-22; same pending row) |
| clock path (clkpath, FL-4) | row fl4_clock_supply_cold: 10.98 ps a 10 mV (2026-12-22) | 7.26 ps (2026-12-22) | 12.77 ps (copy, 2026-12-22) | 4.86 ps (copy, 2026-12-22) |

CPU time of the copies run on 2026-12-22 (user s, ngspice -b): clkpath 572 (ss, bcs) and 1091 (ff,
wcs); deskew 1190 (ff, wcs); rx_front_ac 19 to 89 a condition. The lane itself is not run at the
crossings.

## Departures from the architecture's ports and cells

| cell or level | architecture | built | why |
|---|---|---|---|
| des2to8 | ports `de do ck rstn q0..q7 ck250` | ports `de do cke cko rstn q0..q7 ck250` | each decision is retimed on the clock that made it (DR-10): de on sck_e's falling edge, do on sck_o's, then do into the sck_e domain; one clock could not retime do safely over the 250 to 750 ps spacing that training gives |
| rx_front | a gain stage on the main path and a replica of all of it giving ref | one resistively loaded differential pair between the main RGC's R1 node and a quarter-current replica RGC's (filtered by 0.49 pF): out and ref are the pair's two outputs | a common-source stage's gate moves 0.2 V over the corners, which moves its current about 3 times, so its output common mode could not stay in 0.65 to 1.0 V; the pair holds 0.79 to 0.81 V (vout_cm_v 0.805/0.792/0.806 V typ/slow/fast, `signoff sim signoff/ashwire.toml rx_front_ac --corner X`, 2026-12-20). out and ref each carry half of out - ref; the replica's offset against the main path is still trimmed through the whole path (DR-2) |
| clock lane | clkbuf takes the clock lane's rx_front out | the same; out alone carries about +-100 mV at 1 GHz (half of out - ref: out - ref is -208/+211 mV at +-0.2 mA DC, same rx_front_ac run at typ) | clkbuf is self-referenced (DR-12), so it takes out alone; it was designed and run down to +-100 mV (the figures in the clkbuf cell's header, bench clkbuf, 2026-12-19) |
| clkbuf | self-referenced first stage, phase split, /4 | the same, plus a slow duty servo (RC means of ck0 and ck180 trimming the first stage) | mismatch gave a spacing sigma of 13 ps without it, 6.5 ps with it (typ, 20 seeds, scratch runs; the signed-off figure is row dr12_spacing) |
| ser8 | words captured on ck250 | d0..d7 may change from a rising edge of ck250 to 1.5 ns after it; the cell captures them internally 2.3 to 3.4 ns after that edge (the ser8 cell's header, from bench ser8, 2026-12-19) | the leaner cell (172 transistors, from 506) captures in ck1g half-cycles gated by its own divider; the window the RTL sees is unchanged |
| lane top | spine and 16 deskew pairs as load | the spine as 170 fF a phase (estimate, lumped) and the other 15 bits' deskew inputs as 15 times the input capacitance the lane script measures at the corner | instantiating 15 more deskews would add about 5,700 transistors to the lane run |
| deskew energy | 1.0 pJ/bit of the 5.2 | 1.93/1.57/2.45 pJ/bit typ/slow/fast (lane bench, `signoff sim signoff/ashwire.toml lane --corner X -j 1`, 2026-12-22): the lane 4.73 pJ/bit at typ | the current-mode line that meets FL-4 holds its tail current through both phases, and its reference on rsil and rppd holds 50 uA tails at ss and -40 C (issue 5); the sum stays under the limit (8) and the stretch (5) at typ |

## The lane's codes (DR-11)

The lane runs at the deskew codes and slicer trims that the RTL chose when it trained the model's
16 bits at the corner (model/lane.py; model/link.py builds the bits' tables from block runs on the
corner's transistors, and tb/link_tb.sv runs the RTL on them under Verilator). The lane is bit 0;
its log names the codes, the trims and the word clocks training took, and the lane prints the
sampling offsets it got (sample_offset_e_ps, sample_offset_o_ps) beside the model's
(model_bit0_sample_offset_e_ps, model_bit0_sample_offset_o_ps).
