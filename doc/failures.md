# ashwire design failures

Each failure met while building the lane: what failed, its cause and its fix. Grouped by block;
within a block, in the order they were met. Figures name the corner they were seen at; all were
seen in ngspice runs on the kit's models (benches in benches/, or short runs of the same cells).

## Channel (model/channel.py, lane/chan3mm.sp)

- **First ladder too heavy for the lane.** 20 pi sections, 5 skin R||L pairs a line and 5 dielectric
  R-C branches on every shunt and coupling capacitor: 4303 lines; a 10 ns transient of the data and
  clock ladders alone (50 ohm ends) took 10.1 s in ngspice, about 0.5 s a bit on top of the lane's
  ~1 s a bit. Cause: the dielectric branches (6 capacitors x 5 branches x 21 nodes) set the node count,
  and the poles were denser than the fit needed. Fix: 12 sections (1.7 ps of LC delay each), 3 skin
  poles (4, 15, 60 GHz; Zi within 0.75 %), 4 dielectric poles (10 MHz, 120 MHz, 1.5 GHz, 20 GHz;
  tan(d) within 8.4 %, eps' within 0.02 %): 2032 lines, 2.6 s per 10 ns; pulse disagreement with the
  continuous model 0.70 % (was 0.54 %), victim |S21| at 1 GHz -2.0036 dB from ngspice .ac.
- **Wrong unit in the generated header.** The first lane/chan3mm.sp said "C11 188.37 pF" per mm
  (F/m scaled by 1e12/1e3*1e3 instead of 1e9). Cause: a slip in the header's format string; the
  netlist values were right. Fix: per-mm figures scaled by 1e9 and printed as the to-ground and
  coupling capacitances (0.1573, 0.0155, 0.0029 pF/mm).
- **Unreadable loss plot.** One panel on an 80 dB scale put victim and clock |S21| (both -2.0 dB,
  nearly flat) on one line under the crosstalk curves. Fix: two panels, |S21| on 0..-4 dB with the
  clock dashed, NEXT/FEXT below.

## Transmitter: ser8 and txdrv

- txdrv v1, PMOS current source drawn as one finger of W = 100 um (and 12.5 um for its mirror diode):
  the P half delivered 8.7 uA instead of 200 uA at typ. Cause: the kit's sg13_lv_pmos model loses
  current for single fingers wider than about 10 um (W = 40 um, one finger: 20 uA where 10 um gives
  26 uA at the same bias). Fix: every device is split into fingers of at most 5 um (ng), and mirror
  pairs use the same finger width so their ratio is a finger count.
- txdrv v1, a net named `gnd` (the gate of the N dummy switch): ngspice treats `gnd` as node 0, so the
  gate was tied to ground and its NAND3 fought the short (530 uA from vdd). Fix: no net named gnd;
  the switch gates are gpo/gpx/gno/gnx.
- txdrv v2, reference I = Vgs/R with the NMOS follower stacked on a PMOS diode: at slow (1.14 V) the
  stack PMOS diode + follower + Vgs (0.6 V) did not fit, the mirror fell into triode and the loop sat
  at a wrong point (core current 6 uA instead of 23 uA). Fix: a three-transistor loop (MR1 senses x,
  MR3 inverts into the P diode, MR2 feeds RR) whose R branch needs only one PMOS drop.
- txdrv v4/v5, single-device sinks: the kit's lv NMOS has low output resistance even at L = 4 um
  (5.7 % current change over 0.3 V of Vds), so the sink current moved 5 to 11 % as the pad went from
  0.35 to 0.75 V, and P/N imbalance reached 3.8 % at fast. Fix: cascoded source and sink, and every
  mirror copy cascoded with the same drain voltage as its diode.
- txdrv v5, cascode gate biases made by separate branches fed from the reference's own outputs: the
  circuit had a second stable state (80 uA instead of 200 uA at slow, 1 uA in another sizing) because
  vcp depended on vbn, which depended on vcp. Fix: self-biased cascoded diodes (vcp = vbp - I*Rp,
  vcn = vbn + I*Rn in the diode branch itself), no circular dependency.
- txdrv v6/v7, predriver with a phase splitter and cross-coupled make-before-break gates: 200 to 360 ps
  from din to 90 % of the current step. Cause: three to four gate levels, each about one FO4 (58 ps typ,
  80 to 90 ps slow in this kit), driving 25 um switch gates. Fix: pad switches one gate from din
  (NAND/NOR with idle), dummies two gates; the arriving half makes before its dummy breaks. 110 ps
  typ, 122 ps slow remain (above the ~100 ps aim at slow).
- txdrv v8, dummy switches narrower than the pad switches: the common node (sp/sn) sat 0.12 V apart in
  the two states, and each switch kicked the bias lines by 3 to 20 mV with 1 to 5 ns recovery, a
  pattern-dependent current (+3 % after a P edge). Fix: dummies sized so the common node is the same in
  both states at pad = 0.5 V, and 1.35 pF on each bias line; pattern error under 0.3 % over PRBS7.
- txdrv v9/v10, switches moved below the cascodes (pad sees only cascode drains): the off cascode's
  source floated, and the current took 300+ ps to settle because the cascode turned off through its
  own subthreshold tail; a keep-alive current did not cure it. Fix: back to switches at pad above the
  cascodes.
- txdrv v11, the reference loop oscillated (about 25 MHz, seen in a supply-ramp transient; the DC
  operating point hid it). Cause: the 1.35 pF decoupling sat on the loop nodes vbp/vcp, giving a second
  low-frequency pole next to the ra pole, with a loop gain of about 150. Fix: decoupling moved behind
  20 kOhm RC filters (vbpo, vcpo feed only the output devices) and a Miller capacitor with a nulling
  resistor across MR1; a 1 uA step now settles with one small overshoot at all three corners.
- ser8 v1, last 2:1 stage sampling xx/yy on ck1g rising edges: at slow the 500 MHz path (ck1g falling
  edge -> divider -> two buffers -> 4:2 mux) took about 500 ps, so xx/yy moved 12 to 30 ps from the
  sampling edge. Fix: the last stage samples on ck1g falling edges, the edge family that clocks the
  divider; xx/yy now move 0.25 to 0.63 ns after the sampling edge at every corner (373 ps of setup
  left at slow).
- ser8 v1, ck250 came out inverted (its buffer started from c1b). Found by reading the ck250 and c1
  waveforms; fixed by buffering c1.
- ser8 v2, ck and ckb 15 to 19 ps apart (the pass-gate arm was faster than the inverter arm when fed
  from an ideal ck1g), which split dout's edges by launching edge (data-dependent jitter). Fix: pass gate
  shrunk to 0.6/1.2 um and a stronger cross-coupled pair; the four edge kinds now agree within 5 ps.
- ser8 v2, clock-lane pattern (1010...) duty error +10 ps at typ and slow: the rise and fall of dout
  for that pattern use only ckb, through the NMOS and PMOS stacks of the last mux. Fix: PMOS/NMOS ratio
  2.6 in its tri-states and 2.4 in the output inverter; +3.3 / +1.3 / -0.4 ps (typ / slow / fast,
  scratch run of the clock-lane instance alone).
- Bench runtime: a 72 ns ser8 transient with a 2 ps step took 13 minutes; with a 10 ps maximum step
  (crossings interpolated) the three-instance bench takes about 7 minutes a corner.
- ser8 v3, 4:2 cells sampling pp..ss on c2 rising edges: 7 bit errors in 64 at slow (d4..d7 of some
  words came out as the previous word's bits). Cause: at slow, c1 moves about 0.7 ns after a c2 falling
  edge (divider, two buffers, 36 latch clock inputs) and the 8:4 mux adds 0.2 ns, so pp..ss changed
  about 0.1 ns before the c2 rising edge that sampled them. Fix: the 4:2 cells sample on c2 falling
  edges (clocks swapped), 2 ns after the previous change; 0 errors at all corners. Latency grew by one
  ck1g cycle (d0 now leaves 5 ck1g cycles after the capturing edge).
- txdrv, leaving half of each edge: with full-swing gates the P switches (source sp at about 0.65 V)
  conduct only while their gate is below about 0.3 V, so the P pad switch stops conducting 30 to 40 ps
  before the P dummy starts (falling din edges; the N half on rising edges has a gap of about 7 ps at
  slow). sp rises about 0.2 V during the gap. Slowing the pad-switch turn-off until the 50 % gate
  crossings overlapped still left a 0.16 V rise and cost 10 to 26 ps of settling, so it was not kept.
  Open: the brief's "the current never stops" is not met on the leaving half; a low-swing gate drive
  (P gates between about 0 and 0.45 V, from a generated rail) would meet it. The pad current itself
  shows no pattern dependence over PRBS7 (within 1 uA at every corner).

- txdrv v11 into the real receiver (FL-2): the block bench held the pad at 0.5 V, while rx_front holds
  it at 0.24 to 0.45 V. There the plain N cascode lost its drain-source headroom and the kit's short
  NMOS its output resistance: the sink fell 7 % at pad 0.28 V (ss, 125 C), imbalance up to 6.2 % into
  rx_front. Wider and longer MNS/MNC helped only to about 1.3 % and took the reference cascode out of
  saturation. Fix (design W): a regulated N cascode whose booster holds nk at the drain of the N unit
  MNd, the unit's own cascode boosted alike, and the P bias made from an N copy of MNd through a
  cascoded P diode (benches/txdrv_dc.sp, benches/txdrv_rx.sp).
- txdrv W, boosters as differential amplifiers: 10 to 25 mV of systematic offset (unequal Vds of the
  kit's short input pair), i.e. several % of sink current. Fix: one single-ended booster cell (PMOS
  follower, degenerated NMOS common source) replicated on every cascode, so all regulate to the same
  level; nk - nkr under 1 mV (scratch runs).
- txdrv W, a fast output booster: it followed nk in each state and the difference between the pad and
  dummy states of sn showed as a pattern of 4 % (PRBS7, ss, 125 C, scratch). A booster that saw nk
  only in the pad state (input mux, output switch) left its output floating between pad states, with no
  defined operating point. Kept: a slow booster (0.34 pF, about 10 ns) that holds the mean of the two
  states; the rest is the dummy's job (below, open).
- txdrv W, the N copy that feeds the P output diode had a plain cascode: its drain follows vdd and the P
  current moved 1.7 % per 0.12 V of supply. Fix: a third booster on that cascode (B3).
- txdrv start-up (signoff/pending txdrv-startup): a resistor injection into the P diode was too weak
  for the P gates and the 1.35 pF filter capacitors, and bypassing the 20 kOhm filters while starting
  made the loop drive 2.7 pF. Fix: the loop recompensated at ra to ground (0.94 pF + 0.9 kOhm, smaller
  5u/0.5u units), the output biases made by their own diodes (no filters in the loop), replica
  detectors (a copy of a loop device against a fraction of the loop current) that kick vcp and charge
  ra, and ties of each output bias to its loop twin while starting. 90 % of both currents after
  26/31/24 ns typ/slow/fast from a 1 ns supply ramp (benches/txdrv_pwrup.sp, 2026-12-20), against 50 to
  100 ns before. Open: the row's 30 ns is missed at slow (31.1 ns) and at 125 C (up to 34.4 ns, ff,
  1.14 V); the tail is the slow booster B1 bringing vcno to its level after the ties release. The
  ties' release delay (Rsd 200 um, about 10 ns) is the best of those tried at slow: 100, 300 and
  400 um gave 37.1, 40.1 and 47.3 ns (scratch runs of the power-up run.sp).
- txdrv W with the re-centred rx_front (pad 0.240 V at ff, 125 C, 1.14 V; 0.31 V at typ): booster level
  at 0.14 V put MNC into triode below pad 0.3 V, so pad saw nk's capacitance (|Z| 1.43 kOhm at slow,
  pad 0.31 V) and the sink lost 5 % over pad 0.23 to 0.40 V (ss, 125 C). Fix: the booster's
  degeneration shortened (RB 18 um, level 0.04 to 0.083 V): |Z| at least 2.37 kOhm at every corner and
  at case, imbalance over the pad range 0.90/1.82/1.52 % typ/slow/fast (benches/txdrv_dc.sp). Open: at
  125 C the sink still falls below pad 0.26 V (booster loop gain about 15 to 20; longer boosters, wider
  or longer MNC and wider N switches were tried in scratch DC sweeps and did not cure it): 2.2 to 3.4 %
  over the pad range, 2.77/2.86 % into rx_front at ff, 125 C.
- txdrv N dummy: a follower from vdd, so its sn is vdd - Vgs while the pad-state sn follows the pad.
  With the pad now at 0.31 V the PRBS7 pattern imbalance is 2.3/0.3/5.3 % typ/slow/fast
  (benches/txdrv.sp). Widths of 0.8, 1.0 and 1.3 um fit fast (0.5 %, 1.9 %) or typ (0.4 % at 1.3 um)
  but put sn too low at slow (4.8 %, MNC in triode in the dummy state; scratch runs of the bench's
  run.sp); 2 um kept. Open: a dummy whose sn follows the pad (or a booster with much more gain).
- txdrv crossings (issue 5): I = Vgs(MR1)/RR follows the resistor corner, not the MOS corner: ss with
  res/cap bcs gives +293/-296 uA (+45 %), |Z| 1.46 kOhm and 5.2 % over the pad range; ff with wcs
  +159/-157 uA (txdrv_dc run.sp with the passives swapped, 2026-12-20). Reported, not mended.

- txdrv start-up, attempt 3 (signoff/pending txdrv_startup, txdrv_startup_range; doc/attempts):
  the ties of the P output biases to vbp and vcp held the output P diode, its 0.3 pF and MPS's gate on
  the loop's fast nodes until su fell, and the release rang the loop (x 10 % high 5 ns later, tt,
  125 C, 1.26 V); the tied vcno/vcnr/vcnp node sat about 90 mV below its level, and B1 (2 units on
  0.34 pF, time constant about 12 ns) brought vcno up only slowly, while the sink at Vds = nk follows
  nk closely. Scratch runs of the power-up deck, reading both instances' bias nodes. Without the P ties
  the N half met 90 % at 6 ns but the P output diode, alone, took 43 ns. Fix: the P ties hold only
  while the kick is on (stk); a start-up booster B1x (4 units, input, output and bias switched) joins
  B1 until su2, about 20 ns after the kick ends, and is unbiased and disconnected in mission mode.
  90 % after 19.15 / 25.77 / 10.15 ns typ / slow / fast, at most 26.07 ns at the at cases (ff, 125 C,
  1.14 V) (`signoff sim signoff/ashwire.toml txdrv_pwrup --corner X -j 1`, 2026-12-20); the DC, into-
  rx_front and pattern figures are those of the cell before the change to 0.03 % (same runs of
  txdrv_dc, txdrv_rx, txdrv against runs of the earlier cell). Open: with the passives crossed, ss
  with bcs gives 33.25 ns (its current 45 % high, txdrv-crossing); ff with wcs 18.65 ns.
- txdrv start-up booster B1x, first cut: its output joined vcno through a transmission gate, with
  B1x's side near vss when off; at ff, 125 C that gate's off leakage moved vcno and took 0.02 % off
  the N current (imbalance into rx_front 2.858 to 2.880 %, `signoff sim ... txdrv_rx --corner fast`
  against the same run of the cell before the change, 2026-12-20). Second cut: an NMOS-only switch
  with B1x's side pulled to vdd when off, so the switch is off at Vgs = -vcno. At slow the txdrv
  bench then drew 801 uW instead of 752 uW: B1x's follower output lf floated up at ss, 125 C and its
  common source drew about 40 uA from the pull-up (`signoff sim ... txdrv --corner slow`). Fix: B1x
  is a switched copy of the booster cell whose follower output is grounded when off; supply and both
  currents equal those of the cell before the start-up booster to 0.03 % (scratch DC runs at tt 27 C,
  ss and ff at -40 and 125 C). Lesson: the DC rows do not read the supply current; the txdrv bench's
  power figure did.

- txdrv booster gain at 125 C and low pad (rows txdrv_imbalance_rx_range, txdrv_imbalance_pad_range_at;
  doc/attempts): every booster is the same cell, so B1 (nk) and B2 (nkr) differ in level only by the
  difference of their outputs over the cell's gain. At pad 0.23 V, ff, 125 C, 1.26 V, MNC was in triode
  (Vds 0.142 V against its Vdsat 0.245 V), vcno stood 27 mV above vcnr, and the gain was about 15: MB's
  gm*ro is about 17 at L = 0.5 um (gm 151 uS, ro 114 kOhm; the load's ro is 1.3 MOhm), and degeneration
  does not raise gm*ro. nk fell 1.9 mV below nkr and the sink 2.5 % with it (the sink, at Vds = nk,
  moves about 1.4 % a mV); a further 0.8 % came from the P side (B3's own level offset 0.3 %, the P
  mirror's Vds 0.5 %). Scratch op and DC runs with device gm/gds, 2026-12-21. Tried in scratch: a load
  cascode with its gate at vcp (MBL fell into triode, its current and the level dropped to 0.01 V); MB
  at L = 2 um (gain about 21); wide MB at L = 2 um (the level no longer tracked over the corners: 0.035 V
  ff hot, collapsed to 0 V at typ); MB cascoded with MB's drain at 0.21 V (MB in triode, gain 12).
  Fix: MB cascoded by MBC (4 um / 0.5 um) on a gate vnc from one shared generator that puts MB's drain
  near 0.25 V, the load cascoded by a PMOS with its gate at vss, RB 18 -> 15 um to keep the level: gain
  about 41 at ff, 125 C, 1.26 V, 33 at ss, 125 C and 113 at typ (pad 0.23 V, scratch op runs); imbalance over the pad range at most 1.64 % (ff, 125 C, 1.26 V)
  and into rx_front at most 1.43 % at every corner and at case (`signoff sim signoff/ashwire.toml
  txdrv_dc|txdrv_rx --corner X -j 1`, 2026-12-21). A shorter MBC (2 um / 0.25 um, a quarter of the gate
  for a faster vnc) gave 2.09 % (scratch) and was not kept.
- txdrv cascoded boosters, start-up (first cut, benched): 34.9 ns at ff, 125 C, 1.14 V (row limit 30;
  `signoff sim signoff/ashwire.toml txdrv_pwrup --corner fast -j 1`, 2026-12-21). Cause, from both
  instances' nodes in scratch runs of that deck: vnc carries about 0.17 pF of cascode gates and was
  charged by the generator's 8 uA, so until about 8 ns no booster could pull its output down and nkr
  stood 0.1 V high, which slowed vbn; then, when su2 fell, B1x's four MBC sources rose and kicked vnc
  up by 50 to 70 mV, which recovered in about 6 ns and moved every booster's level with it. A generator
  three times stronger gave 30.9 ns; holding vnc at vdd while the kick is on gave 26.8 ns there but
  31.6 ns at ss, -40 C (the boosters then start at the uncascoded level and move later). Fix: 0.1 pF
  from vnc to vdd, so vnc rises with the supply ramp to near its level, and B1x's cascode gate on its
  own node vncx, joined to vnc while su2 and held at vss after. 90 % after 21.81 / 26.11 / 17.19 ns
  typ / slow / fast, at most 26.29 ns at the at cases (ff, 125 C, 1.14 V) (`signoff sim
  signoff/ashwire.toml txdrv_pwrup --corner X -j 1`, 2026-12-21); before the boosters changed it was
  19.15 / 25.77 / 10.15 ns, at most 26.07 ns: typical and fast start later (their level is lower, and the
  sink at Vds 0.035 V moves about 3 % a mV of nk while B1 settles).

- txdrv with cascoded boosters in the lane (2026-12-21): every txdrv row met with it at three corners
  and every at case, and the lane at slow ran on it (0 errors), but in CI (`.ci/run` on a clean clone
  of commit b8a2348) the whole lane found no operating point at typ and fast in either attempt
  (direct Newton without gmin stepping, then gmin and source stepping): the last iterations still
  moved the drivers' start-up nodes (su, su2, stk at 0.6985 V) and the booster outputs' cascode
  nodes. A scratch copy of the typ operating-point deck with only the txdrv section swapped back to
  the earlier driver converged in the first attempt (369 iterations); with the new driver and the
  earlier clkbuf and deskew both attempts still fail (scratch, same deck), so the driver alone sets it.
  Cause in the cell not found yet
  (suspected: the shared cascode-gate line vnc and the switched vncx add a loop through the start-up
  nodes at DC). Fix for now: the earlier driver back in the cell (commit c0cc3b4); the mend stays on
  branch h-txhot until the lane converges with it. Lesson: a driver change is not done until the
  whole lane's operating point has been found with it at every corner.
- **The operating points of rx_front_ac and txdrv_rx needed ngspice's transient fallback.** At ss,
  -40 C, 1.14 V (and only there) direct Newton, gmin and source stepping all failed, and signoff
  noted the transient fallback (`signoff sim signoff/ashwire.toml rx_front_ac --corner slow` and
  `txdrv_rx --corner slow`, 2026-12-21). The fallback's answer was not settled: txdrv_rx's
  imbalance there read 0.757 % from it against 1.049 % from a converged operating point, and the
  mission-mode node nkx (B1x's input, no DC path) sat at -0.25 V. Found in scratch copies of the
  decks: rx_front alone and txdrv alone converge directly; txdrv on a line needs gmin stepping; source
  stepping failed at 0.88 V, where st crossed the trip of the two inverters that drove the kick MK3;
  with the kick (or the charge pump MS1) disconnected gmin stepping converged. Cause: the kick loop
  (st, two inverters, MK3 on vcp, the loop current, MS4 back on st) had a DC gain near 100, so along
  ngspice's continuation the kick switched abruptly and Newton lost the path. A weak pull-down on
  nkx and a DC pull-up on st2 did not help. Fix: MK3's gate on st itself (the inverters still drive
  the ties and su's delay). At 0.6 um the softer kick started the driver in 38 ns at ss, -40 C,
  1.14 V (row limit 30); at 2.4 um in 28.1 ns at ss, 125 C; at 4.8 um in 18.03 / 24.97 / 13.11 ns
  typ / slow / fast, at most 24.97 ns at every at case (`signoff sim signoff/ashwire.toml txdrv_pwrup
  --corner X -j 1` with the bench before its cost cut, 2026-12-21; 19.15 / 25.77 / 10.15 ns and at most 26.07 ns
  before). Its leakage with st at 0.18 V adds about 12 uA of supply a driver at ff, 125 C, 1.26 V
  and moves both output currents by 0.26 %, leaving the imbalance unchanged (scratch operating
  points, 2026-12-21).

## rx_front

- **RGC stack did not fit at slow (DR-15).** First cut with M1, M2 at L 0.13 um: V_G1 = V_GS2 + V_GS1
  = 0.88 V at slow, leaving I2 R2 = 0.26 V (< 0.3 V). Cause: V_GS1 carries body effect (source at the
  pad) and 0.13 um devices have the kit's highest threshold. Fix: M1 and M2 at L 0.18 um, where the
  reverse short-channel effect lowers the threshold by about 80 mV, and wide fingers (narrow fingers
  raise Vt): V_G1 0.75 V, I2 R2 0.39 V at slow.
- **A PMOS booster does not help.** Tried M2 as a PMOS (source at vdd, R2 to ground): with V_G1 at
  0.9-1.0 V the PMOS has 0.2-0.3 V of V_SD and sits in triode; Zin 70-120 Ohm. Same headroom problem
  as an NMOS booster's R2. Dropped.
- **Zin at 1 GHz was 110 Ohm with a 0.1 mA booster (R2 3 kOhm).** Cause: the booster's gain-bandwidth
  gm2/C(g1) was about 2 GHz, and R1's swing fed back into g1 through M1's Cgd, with gds1 R1 raising
  Zin too (Zin fell from 53 to 27 Ohm with R1 shorted). Fix: booster at about 1 mA (R2 400 Ohm) and a
  cascode MC (gate at vdd) between M1 and R1: 29 Ohm at slow (37 Ohm without the cascode).
- **A common-source gain stage gives no stable output common mode.** Its gate (d1 = vdd - I1 R1)
  moves 0.2 V over the corners, which moves its current about 3x. Fix: the gain stage is a
  differential pair between the main d1 and the replica's d1r, its tail from (vdd - V_GS)/Rt, so
  (out + ref)/2 = 0.79-0.81 V at all three corners.
- **Beta multiplier 2.7x too strong.** First Rs (1.9 kOhm, weak-inversion estimate) gave 76 uA: the
  pad sinks drew 1.9 mA, d1 fell to 0.57 V and the pair's tail went into triode. Cause: the
  reference sits in moderate inversion, not weak. Fix: Rs 3.95 kOhm (27 uA). With the larger Rs the
  start-up sense device let su rise to 0.2-0.3 V at fast; MST2 made 4 um wide.
- **Mirror ratio 17 instead of 20.** Tail diode drawn as one 4 um finger, tail as 2 um fingers: the
  narrow-width effect shifted the ratio. Fix: every mirror pair uses the same finger width.
- **Offset sigma 20 mV (30 seeds, typ).** With a 7 um2 replica sink unit and a 2 um2 pair, out - ref
  at zero input had sigma 20.5 mV, max 49 mV: 3 sigma filled the slicer's +-60 mV trim range before its
  own offset. Fix: sink units 24u x 1u, pair 24u x 0.18u, R1 2 um wide: sigma 9.0-12.7 mV over the
  corners, max 30 mV. Cost: the pair's extra gate capacitance on d1 took about 0.2 GHz of bandwidth.
- **M1 drain margin below 0.2 V at slow.** The cascode holds M1's drain at vdd - V_GS(MC), 0.65 V at
  slow; at -0.25 mA margins were 0.10-0.18 V. Fix: cascode at L 0.25 um and 112 um, M1 wider, pad
  sinks 0.64 mA instead of 0.74 mA: 0.220 V (model threshold). With the constant-current threshold
  the same point reads 0.163 V; the bench prints both.
- **Bench mechanics (ngspice 45).** A vector made in one analysis is not visible after the next
  analysis makes a new plot: keep figures in `set` variables. `meas` does not work on noise plots:
  read inoise_spectrum by index after `setplot previous`. `PWL file=` is refused for a current
  source: the scratch PRBS source is an inline PWL.

Second cut (the built lane's review, FL-1, FL-3 and FL-5). Figures from scratch runs of ngspice on
the kit's models unless a bench is named; dates 2026-12-20.

- **The first cut failed its own stack cold (FL-1).** rx_front_ac at ss, 1.14 V, -40 C: I2 R2 0.214 V,
  M1 drain margin 0.114 V (DR-15: 0.3 and 0.2); at tt, 1.14 V, -40 C too (0.298 V, 0.187 V). Cause:
  the stack vdd = I2 R2 + V_GS1 + V_GS2 was sized at the locked slow corner (ss with 125 C); the
  thresholds are highest at ss and -40 C, where V_GS1 + pad reached 0.93 V. Fix: as below, and rows
  dr15_*_range and rgc_zin_range hold the crossings (-40 and 125 C, 1.14 and 1.26 V at each corner).
- **Fingers of 10 um or less cost 40 mV of stack (FL-5).** The first cut in the same sizes with
  10 um fingers: I2 R2 0.178 V at ss, 1.14 V, -40 C. Cause: the kit's threshold rises as fingers
  narrow. Fix: V_GS lowered by length instead: the threshold keeps falling with L up to about 0.5 um
  (ss, -40 C, 10 um fingers, 3 uA/um: 0.477 V at L 0.18 um, 0.443 V at 0.25 um, 0.422 V at 0.35 um).
  M1 at L 0.25 um (at a given V_GS it has the most gm per gate capacitance: L 0.35 um and longer put
  more capacitance on g1 than their lower V_GS is worth), M2 at L 0.5 um, both at about 3 uA/um typ.
  The stack then leaves I2 R2 0.318 V at ss, 1.14 V, -40 C, but only with the pad at 0.37 V there
  (0.43 V in the first cut): over the range the pad sits at 0.240 to 0.381 V (first cut 0.284 to
  0.445 V), the price of the rows; txdrv's N half sees the lower pad (FL-2).
- **A cascode with its gate at vdd has no window over the range.** Cold at ss it must have a small
  V_GS (M1's margin: vdd - V_GS(MC) - V_G1 + V_T1 >= 0.2 V); hot at ff the constant-gm sinks carry
  1.0 mA and R1 drops 0.35 V, so the same device sits in triode (bandwidth 0.77 GHz at ff, 1.26 V,
  125 C with a 160 um, L 0.5 um cascode that met the margin cold). A gate below vdd (a resistor fed
  by a copy of the sink current) needed a pF of bypass: with 0.15 pF the gate followed d1 through
  the cascode's Cgd and Zin at ss, -40 C rose from 33.5 to 40.7 Ohm. Fix: no cascode. M1's drain margin
  is then 0.47 V or more everywhere.
- **Without the cascode d1's swing reaches g1.** Zin at slow 44 Ohm; in an earlier sizing 47.6 Ohm,
  and 31.5 Ohm in that circuit with d1 held still by a large capacitor: M1's Cgd sees d1 move about
  4x g1. A neutralising MIM from out
  (which swings about -2x d1) to g1 brought it to 39 Ohm with the kit's smallest MIM (7 um x 7 um,
  75 fF; a 40 fF neutraliser can't be drawn as one MIM).
- **The neutraliser starved clkbuf (DR-12 failed at slow).** With Cn on out, the clock lane's out
  carried 143 mV peak-to-peak at 1 GHz into clkbuf at slow (the first cut 174 mV), and
  `signoff sim signoff/ashwire.toml clkbuf_rx_mm --corner slow --samples 30 -j 2` gave a worst
  spacing error of 93.4 ps, 9 of 30 samples over 25 ps (typ and fast held: 15.5 and 15.1 ps).
  Cause: Cn loads out and feeds it back into g1, and clkbuf turns its own offsets into time in
  inverse proportion to its input's slope. Fix: Cn removed (out swings 174 mV peak-to-peak at slow,
  as in the first cut); Zin at slow is 44 Ohm. Open: the same bench at slow then gave 33.8 ps, 1 of
  30 samples over 25 ps (mean 2.8 ps, sigma 8.4 ps); the first cut through it today gives 23.2 ps
  worst (sigma 8.6 ps). The draws differ: they follow the netlist's device order, and rx_front's
  device list changed. rx_front's own mismatch moves its out's duty by 0.33 ps sigma (30 samples
  at slow, out alone into 71 fF), and 12 % more swing at out took sample 8 only from 33.8 to
  31.9 ps: the spread is clkbuf's offset against a 1 GHz input of about +-90 mV at slow, below the
  +-100 mV it was designed down to.
- **The replica filter to vss turned supply ripple into signal (FL-3).** First cut: out - ref per
  volt of vdd 1.11 / 2.38 / 2.22 at 100 MHz / 500 MHz / 1 GHz (typ, through the 3 mm channel).
  Cause: Cf held d1r to vss while d1 followed vdd through R1. Fix: Cf to vdd: 0.14 / 0.82 / 1.74
  (rx_front_ac, typ). What is left: the pad follows vdd by about 1/(gm2 R2) through R2 and g1, and
  that motion drives current through the pad's, the line's and M2's gate capacitance into M1; the
  replica can't follow it above Cf's 280 MHz pole. Without Cf the replica does follow (0.04 / 0.19 /
  0.28 with a quarter-scale replica booster and 37.5 fF on padr, 150 fF pad, no line) but its own
  noise reaches ref: input noise 31.5 instead of 18 pA/rtHz
  at 1 GHz (typ). A PMOS-loaded booster (booster current from a bias, not from vdd through R2) left
  the pad's motion at 1 GHz unchanged (0.12 V/V, through capacitance) and its drain on g1 raised
  Zin at slow to 49 Ohm. A dummy pad capacitor on padr (50 to 200 fF) gained 0.04 at 100 MHz and
  nothing above. Kept: Cf to vdd. Ground bounce (the cell's ground against the line's) stays about
  as it was (0.49 / 2.28 / 4.41, typ): the pad is held above the cell's own ground, the line's
  capacitance is to the other, and the replica has no line.
- **A scaled replica booster gave a systematic offset that drifts with temperature.** Replica
  booster at 1/32 of the main one, as one long resistor and 7.5 um fingers: out - ref at zero input
  -2 to -8 mV over the range (none in the first cut). Cause: rppd's contact resistance has another
  temperature coefficient than its sheet, so one long resistor does not scale with the short R2
  units; and the narrower fingers have another threshold. Fix: the replica booster is 2 of the
  main booster's 10 um fingers and its R2 six R2 units in series: offset below 0.002 mV everywhere.
- **Offset from mismatch is larger than the first cut's header said.** 30 samples of signoff's
  mismatch draw on an operating-point deck: sigma 14.0 / 11.4 / 16.3 mV typ/slow/fast (15.7 / 13.0 /
  18.2 mV with the neutraliser in, whose extra device shifts every later draw); the first cut the
  same way at typ: 14.1 mV (its header's 11.0 mV came from another scratch method). Of the part from
  thresholds the pair carries about three quarters of the variance, the sinks one quarter. A pair
  1.7x as wide took 1.4 mV of threshold sigma off and 0.08 GHz of bandwidth at slow: not kept. Open:
  3 sigma at fast is 49 mV against the slicer's +-60 mV trim, which must also hold the slicer's own
  offset.
- **The supply-rejection instances made rx_front_ac 85 s a corner.** Each operating point of the
  deck needs gmin stepping (the cell alone does too), now over the two channel ladders; the margin
  loop ran 6 operating points and 3 DC sweeps of 800 points. Fix: XT1 follows M1's operating point
  through voltage-controlled sources, and one DC sweep of pad current gives gm2 R2, the margins and
  the swings: 18 s.
- **Ripple bench too slow with four copies.** Clean plus one copy a tone (103 MHz, 517 MHz,
  1.013 GHz): 506 CPU s at typ. Fix: one rippled copy carrying all three tones: 197 s. The per-tone
  rejection is rx_front_ac's psr_vdd figures.

## clkbuf

- **Wide single-finger final driver too slow.** A 48 um single-finger sg13_lv_pmos carried 3.3 mA
  where the same width in 8 fingers carries 8.0 mA (tt, |Vgs| 1.2 V, Vds 0.6 V); the final inverter
  took 90 ps 20-80 % into the 330 fF spine load at typ from a 30 ps input. Cause: the kit's model
  loses current in very wide single fingers. Fix: wide devices are split into fingers of 4 um or
  less (ng); the same inverter with 12 fingers takes 36 ps.
- **Spacing error 16 ps at slow with the converters fed by the first pair.** The first stage is
  driven single-ended (in against its mean), so its outputs carry a 1 GHz common mode; the two
  mirror-loaded converters react to it differently on the rising and falling crossing. Cause:
  common mode at the converters. Fix: a second, fully differential pair (stage 1b) before the
  converters, and a 60 fF capacitor from the moving gate to the first pair's tail node that supplies
  the tail's capacitive current; spacing error then 2.1 ps at slow (3.5 ps at 250 mV amplitude),
  0.7 ps (1.5 ps) in the final design with its duty servo.
- **Tail mirror of a different length from its reference.** A 1 um-long tail mirrored from a
  0.5 um-long diode gave far more current than its ratio at fast, the first pair's drains fell into
  triode and the spacing error reached 32 ps at fast. Cause: short-channel and halo effects make
  the ratio length-dependent. Fix: one 4u/1u unit diode, every tail a multiple of it at L = 1 um.
- **First-pair tail in triode at slow.** With the pair's gates at 2/3 vdd (0.74 V at slow) the tail
  node sat at 0.20 V and the tail current followed the 1 GHz common mode. Fix: gates at 0.77 vdd
  (tail node 0.29 V at slow, 0.37 V at typ).
- **Bench: /4 check read past the end of the run.** The ck250 check measured five periods from
  42 ns and its last fall fell after the 64 ns stop at slow, so a measure failed and ck250_ok read
  0. Fix: four periods from 42 ns.
- **Random spacing error 13 ps rms.** With the kit's mismatch libraries (typ, 24 seeds) the
  spacing error had a sigma of 13.3 ps: 3 sigma about 40 ps against DR-12's 25 ps budget. Cause,
  found by switching mismatch on one group at a time (8 seeds each): the first pair about 8 ps,
  stage 1b, the converters and the inverter chains about 4 ps each, the rppd loads about 2 ps.
  Enlarging the first pair to 19 um2 cost 70 ps of delay (its drain and the next gates slow o1).
  Fix: a duty servo (RC means of ck0 and ck180, a weak-inversion preamp, a 28 uA correction pair
  on o1n/o1p), which answers to offsets, and a cross-coupled pair at x2a/x2b of 2/3 the drivers'
  size, which averages the two chains' delays; sigma now 6.5 ps (20 seeds), delay +16 ps.
- **Duty servo rang at slow with a small input.** With a preamp gain of about 6 the servo rang for
  30 ns after the clock started at slow with +-100 mV in (settle_ns 29.3). Cause: loop gain rises
  as the input slope falls, and the chain delay eats the phase margin the two poles leave. Fix:
  preamp load 42 kOhm to 23 kOhm (gain about 3); settle_ns at slow with +-100 mV now 18.3; the
  price is a lower suppression of offsets (sigma 6.5 ps instead of 5.0 ps).
- **Two signoff runs of one bench in one folder.** A second `signoff sim ... clkbuf` refused to
  start while the first ran ("another run is using build/signoff/ashwire.sim.clkbuf"). Fix: give
  each concurrent run its own `--out`.
- **Inverter chain carries most of clkbuf's supply sensitivity (not mended).** benches/clkpath.sp
  (2026-12-20): clkbuf moves -0.45 / -0.74 / -0.28 ps per mV (typ / slow / fast). A scratch split at slow
  gave about -0.4 ps per 10 mV to the CML stages, -0.7 to the converters and -5.4 to the inverter
  chains (x1 and x2 about 130 ps each). A re-taper (x1 3u/6u, x2 9u/18u, cross-coupled pair 6u/12u)
  gave -5.7 instead of -6.5 ps per 10 mV at slow and 40 ps less delay (scratch, clkbuf alone, 330 fF
  loads); not adopted, as it needs the clkbuf and DR-12 benches at three corners again.
- **DR-12 missed at slow: the servo's gain too low for the clock lane's +-90 mV.** `signoff sim
  signoff/ashwire.toml clkbuf_rx_mm --corner slow --samples 30 -j 2` (2026-12-20): worst 33.8 ps
  (sample 8), sigma 8.5 ps. Scratch reruns of the samples' decks with added measures: with the
  correction pair's gates tied, sample 8 gives 143.9 ps and the closed servo 33.8 ps (fast-path loop
  gain about 3.3 at slow); the part a duty servo can't see (the two chains' delay mismatch) was -4.4 to
  +2.8 ps. The preamp's gain is about 1.5 at slow, not 3: the RC means carry about +-160 mV of
  differential 1 GHz ripple, which compresses it. Cause: the residual is the raw offset over
  (1 + loop gain), and the loop can't take more gain at its crossover. Fix: a slow second
  correction path (see the next two entries).
- **More gain in the servo's fast path rang; a dominant pole slowed its start.** Scratch, clkbuf
  bench at slow: preamp 32u/2u and correction pair 24u/1u gave settle_ns 21.3 and 39.3 at +-100 mV;
  with the correction pair 48u/1u on 56 uA the loop oscillated (spacing error 1294 ps at +-100 mV).
  A dominant pole on the preamp's outputs (150 or 294 fF) held it stable but settle_ns was 22 to 31.
  Cause: two poles near 1 ns (RC means, preamp) and the chain's delay, and a servo that starts
  saturated from the phases' idle levels. Fix: gain added only below the fast loop's band.
- **A slow correction path saturated at power-up.** A second correction pair behind a 5.4 ns
  low-pass (20 kOhm, 254 fF) took settle_ns at slow to 27.3 (17.3 before): it starts saturated with
  the preamp and recovers at its own pace. Fix: 2.7 ns (10 kOhm), settle_ns 23.3; and the
  self-reference time constant halved (Rb 8.8 -> 4.4 kOhm), since the start-up step of the input's
  mean through it dominates the settling: settle_ns 16.3 at slow.
- **The slow correction path lengthened settling at typ and fast and at +-250 mV (open).** clkbuf
  bench, 2026-12-20, commit ffd75a8: settle_ns 13.25 / 10.25 / 16.25 at typ (before 8.3 / 13.3 /
  10.3; nominal / +-100 / +-250 mV), 16.25 / 12.25 / 20.25 at slow (before 17.3 / 18.3 / 12.3),
  11.25 / 8.25 / 13.25 at fast (before 7.3 / 12.3 / 8.3). A per-cycle trace of the +-250 mV case at slow (scratch copy of
  the bench's deck) shows a tail of about 5 ns time constant, -12.6 ps at the 15th cycle, -4.5 ps at
  the 20th. Cause not proven; likely the slow path's start from saturation (its low-pass starts at the
  preamp's saturated output, and where the fast loop's gain is low, at large input slopes, less of it
  is suppressed). Not mended in the time: a smaller range for the slow pair (half the tail current on
  a wider pair), or a shorter low-pass, are the next steps, each needing the clkbuf and DR-12 benches at
  three corners again. Trace at fast, nominal case (scratch copy of the bench's deck, cycle means of the
  servo's nodes, 2026-12-21): the start-up step of the input's mean gives +126 ps for 2 ns, the preamp
  saturates (-172 mV) and charges the slow path to -117 mV; when the fast loop has pulled the error back,
  the slow path's charge carries it to -50 ps at 7 ns, and that overshoot decays with about 2 ns (the
  slow path's 2.7 ns shortened by the fast loop's gain) to 5 ps at 13 ns. A self-reference of 1.1 ns
  (Rb 2.2 kOhm) shortened settle_ns at fast to 8.25 (scratch, nominal case only); not adopted: halving
  Rb had already made the clock lane's operating point harder to find (above), and it was not run at
  slow or through the DR-12 bench in the time.
- **DR-12 at slow with the passives of the fast corner: 25.2 ps (open).** Issue 5's crossing,
  2026-12-20, commit ffd75a8: the run.sp of sample 8 of `signoff sim signoff/ashwire.toml clkbuf_rx_mm
  --corner slow --samples 30` rerun with res_bcs/cap_bcs (ngspice -b in a copy): 25.20 ps against
  17.74 ps with res_wcs/cap_wcs (sample 1: -1.93 ps). One sample, just over the 25 ps limit; not
  mended in the time and not a row of the configuration yet. At fast with res_wcs/cap_wcs, sample 8:
  6.93 ps (11.30 ps with bcs).
  On the present cell (first inverters at wp = 6u) the same swap gives 32.5 ps on sample 8 and 2.0 ps on
  sample 1 (run.sp copies of the slow run, ngspice -b, 2026-12-21): the crossing is worse, not mended
  (pending dr12-bcs-crossing); its cause is not found yet.
- **No operating point for the clock lane at fast with the slow correction path.** `signoff sim
  signoff/ashwire.toml lane --corner fast -j 1` (2026-12-21, merge 6d52168) stopped in the link
  model's clock_phase deck (clock lane from its driver to clkbuf): direct Newton, gmin stepping and
  source stepping failed, then the transient operating point ("timestep too small"). Scratch
  tran-OP copies of that deck at fast (2026-12-21): main's clkbuf converged by gmin stepping; with the
  servo opened at the preamp's gates, or the slow pair's drains moved to vdd, or its gates held at vb,
  gmin converged too; with the slow pair's tail halved it still failed; without the ck250 counter it
  still failed. At typ the cell needed source stepping. Cause: with no clock the two converters sit
  balanced at 0.47-0.59 V (slow/typ/fast), close to the first inverters' trip point, so the chain
  from o1 to ck0/ck180 is linear there and the duty servo closes a DC loop through its full static
  gain; the slow path doubled that loop's gain and Newton no longer reached the (symmetric) solution.
  Fix: XIa1/XIb1 wp 3u -> 6u, trip above the balanced level, so x1a/x1b sit at their rail with no
  clock and the DC loop is open: the scratch deck then converged by gmin stepping at typ, slow and
  fast, and the whole lane's operating point at fast and typ was found in the lane script's first
  attempt (source stepping, 17 CPU s; `signoff sim signoff/ashwire.toml lane --corner fast|typ -j 1`,
  2026-12-21, every row met). Cost (`signoff sim signoff/ashwire.toml clkbuf --corner slow|fast -j 1`,
  2026-12-21): spacing unchanged (0.24 / 0.06 ps), but the duty error of each phase grew to 20.0 ps at
  slow (26.4 ps at +-100 mV) and 8.2 ps at fast (was 2.5 and 1.8 ps): the trip moves both chains'
  falling edges alike, and the servo answers only to their difference. Open: a smaller trip shift
  (wp 4.5u), or a trip shift of the opposite sign later in the chain, might give the duty back;
  not tried in the time.
- **A longer first pair stopped the clock at slow.** First pair at L = 0.8 um (to halve its offset
  variance): delay +41 ps at slow, and with the clock lane's rx_front at slow ck0 no longer ran at
  1 GHz in the DR-12 bench. Not kept.
- **The duty servo toggled the phases while the forwarded clock was stopped.** The review asked
  for a run with the clock lane's driver idle for 200 ns. Scratch copy of the DR-12 deck at typ,
  mismatch sample 1, the line current stopped after 100 ns (2026-12-21): ck0 and ck180 toggled 73
  times each and ck250 24 times in the 200 ns, about every 2.5 ns to the end. Cause: with no input
  the comparator's gain is only limited by its own offset; the servo's correction alone flips one
  phase, the RC means follow, and the loop runs as a relay oscillator near 0.2 GHz. No static
  offset can stop it, since the servo's range must exceed the comparator's offset. With the two
  correction tails cut 3 ns after the stop (a scratch gate from a bench source) the phases rested
  and nothing toggled. Fix: a clock detector in the cell. A first try that rectified the
  self-reference's gates (followers with a held peak, a current-mode pair, a small preamplifier) did
  not separate +-70 mV at 1 GHz from nothing with margin: the rectified difference was 16 to 25 mV,
  and the preamplifiers' resistive loads lost their gain at 1 GHz. Kept: a pump on each phase (a
  10 fF capacitor dumped once a rising edge, refilled by about 3.3 uA), so each phase's node sits
  near 0.3 V at 1 GHz and rises within about 2 ns once that phase slows; the servo's tails are cut
  unless one phase runs. One node a phase, because with the tails cut a large offset (slow, sample 8)
  left ck0 still while ck180 ran, and a single node fed by both pumps then sat at its trip. The
  pump's emptying switch is driven from an inverter on its own phase, not from x2a: at fast, sample 4,
  the chain rested off its rails with no clock and x2a's 0.3 V held the node low. With the servo
  cut, typ sample 12 (`signoff sim signoff/ashwire.toml clkbuf_rx_mm --corner typ --samples 30`,
  2026-12-21) rested with c1 at the first inverter's trip: ck180 drifted down over 40 ns, its edge
  re-enabled the servo for a moment, and 16 edges followed before the run stopped with a time step
  too small. Fix: while no phase runs, about 50 uA pulls c0 and c1 below that trip (XMqa, XMqb), so
  both phases rest high; a running clock swings the converters' 335 uA past it. Hazard left: with
  the servo cut until a phase runs, the clock starts only where the comparator's own offset is
  smaller than the input; every sample of the DR-12 bench starts (30 a corner), but the margin is
  no longer the servo's range as well. Figures with the row clkbuf_stopped_clock in the review table.
- **Passives against transistors: at ss with the fast corner's passives the servo cycles or the
  clock never starts (open).** The issue-5 crossing of the DR-12 bench, every sample at ss, 1.14 V,
  125 C with res_bcs/cap_bcs (run.sp copies of `signoff sim signoff/ashwire.toml clkbuf_rx_mm
  --corner slow --samples 30 -j 2`, ngspice -b, 2026-12-22), fails in 7 of 30 samples; the slow
  corner's own passives meet in all 30 (worst 17.0 ps), and so does ff, 1.26 V, -40 C with
  res_wcs/cap_wcs (worst 6.8 ps; sample 15's copy found no operating point: gmin and source
  stepping failed; with rshunt = 10 GOhm, or 10 GOhm to ground on any of four of five groups of
  clkbuf's nodes, the same copy gives 2 ps and no stray edge, so the point is marginal for Newton
  rather than held up by one floating node). Two faults:
  - Samples 17, 19, 21, 22, 27: the duty servo runs in a limit cycle of about 5 ns; sample 17's
    spacing swings +-200 ps and ck0 drops an edge each cycle, while act stays high (the detector is
    not in it). With the servo's tails cut the same sample gives a clean clock 52 ps off; with only
    the slow path's tail cut it settles to 3 to 5 ps; with the fast tail doubled it still cycles.
    A first reading blamed the slow path's phase margin; the runs below point to the servo's range
    instead.
  - Samples 13, 30: the clock never starts. The clock lane's rx_front gives +-67 mV at ss with bcs
    (+-81 mV with wcs), under the +-100 mV this cell's header assumes; the detector holds the servo
    cut until a phase runs, and XMqa's 50 uA keeps c0 at 0.75 V, under the first inverter's trip,
    so no phase ever runs: the hazard the entry above names.
  Cause, from saved waveforms of the same copies (2026-12-22, later runs): the clock is small
  for this chain there, and the chain amplifies offsets more than the clock. From ga - gb to o1
  the 1 GHz gain is about 1.8 and from o1 to o2 about 1.35 (sample 1: +-55, +-100 and +-135 mV),
  so the converters see +-115 to +-135 mV, where they do not switch fully. At DC stage 1b gains
  about 4.6 (sample 8 with the servo cut, the slow corner's passives and the first inverters at
  wp = 3u so that it runs: o1's mean -7.7 mV becomes o2's -35.3 mV, the clock +-110 mV only
  +-159 mV), and the mirror-loaded converters far more: c0 then peaks at 0.85 V and c1 at
  1.08 V, and ck0 is high 76 % of the time against ck180's 32 %. The
  servo's range, +-28 uA on each of two pairs (about +-80 mV at o1 by the cell's header, +-42 mV a
  pair at typ; not measured at this crossing), is almost the clock's
  amplitude at o1, so a saturated servo can hold one converter from switching for whole cycles:
  the limit cycle with dropped edges. The spacing error with the servo cut (the present cell,
  samples 1 to 12 but 8): -49 to +27 ps with bcs, -29 to +15 ps with wcs; sample 8 gives no clock
  with either, and 212 ps with wcs and the first inverters at wp = 3u. Sample 8's error is not in
  the input (ga - gb is above its mean 49.55 % of the time, -4.5 ps) nor in stage 1b's own
  mismatch (stage 1b at four times the area in that copy: 229 ps).
  Attempts on the bcs copies of samples 8, 13, 17, 19, 21, 22, 27 and 30 (cell variants in scratch
  copies, 2026-12-22), none kept:
  - XMqa/XMqb at l = 2u (about 25 uA): 13 and 30 start, but then cycle (-248, -109 ps); 17 to 27
    still cycle.
  - The slow path's tail halved (XMst 1u): 17, 19, 22 settle; 21 and 27 still 54 and 68 ps; 13 and
    30 do not start; sample 8 goes from -1.8 to 29.1 ps.
  - Both: 13 -40, 30 -16, 21 53, 27 43, sample 8 29.6 ps.
  - First inverters back at wp = 3u (their trip near the balanced level): 13 and 30 start, 17,
    19, 22 settle, 21 cycles (-106 ps), 27 -50 ps, 8 28 ps; the servo saturates on sample 8.
  - Both correction tails at 0.3 x Iref (XMct, XMst 1.2u; range about +-50 mV at o1) with XMqa at
    25 uA: every cycle stops (17, 21, 22, 27 at 3 to 8 ps; 13 and 30 start, -2.8 and -2.1 ps; 19 at
    15.7 ps), but sample 8 reads 38.4 ps, and at the slow corner's own passives 25.4 ps, over the
    locked row dr12_spacing's 25 (all 30 samples of that run; the present cell gives 17.0).
  - Stage 1b with RC source degeneration (its tail split in two, rppd w=1u l=3.9u and a 20u x 20u
    cmim between the sources, sized for about half the DC gain with the 1 GHz gain kept; the
    gains were not measured): all eight pass (worst
    23.0 ps, sample 8; 17 to 27 at 1 to 7 ps; 13 and 30 start, -9.2 and 6.9 ps). At typ, of the 22
    samples that ended within the 900 s given, 20 meet (worst 10.8 ps) and samples 13 and 15 find
    no operating point (gmin and source stepping fail, then the transient fails); at slow 27 of
    30 meet (worst 17.0 ps, sample 8) and in samples 12, 21 and 26 the transient fails; the other
    corners and crossings were not run to their end.
  The range a servo needs (sample 8) and the range the clock allows (the limit cycle) overlap at
  this crossing, so no sizing of the present chain serves both; the degenerated stage 1b is the
  direction, once its operating point is found at every corner. Not mended: the next clkbuf work
  is a chain whose gain is flat to 1 GHz (stage 1b and the converters carry about three times
  more gain at DC than at 1 GHz, so offsets and the servo's own correction outgrow the clock),
  after which the servo's range can be set under the smallest clock at o1.

## deskew

- **Bench far too slow (30 CPU s per simulated ns).** First cell: thermometer segments each with its own
  binary groups and one AOI control gate per group (about 1,400 PSP instances); the bench used
  `tran 2p`, and ngspice caps the time step at the print step, so every ns took 500 points. PSP costs
  about 12 us per instance and iteration here (ring of 102 devices, tt). Fix: one control line per
  thermometer segment and one binary segment (about 370 instances), `tran 20p` (63 points/ns).
  A 20 ps step still moves single steps by up to 1.2 ps against a 5 ps run; 30-40 ps moved them by 5 ps.
- **Delay read one clock period short.** The bench looked for the first output edge after the input
  edge, but the line delays more than 1 ns, so it took the edge launched a cycle earlier. Fix: the
  first output edge after power-up fixes the whole periods; later codes follow by continuity.
- **Off-state load of the unit capacitors set a 1.8 ns code-0 delay.** Short, wide gate capacitors
  (0.3/0.28 um) are mostly overlap and fringe, switched off or not. Fix: narrow long-gate units
  (0.15 um wide), and 4-unit "quad" devices (0.15/0.97 um, same switched charge as four units within
  2 % at the three corners) for the groups of 4, 8 and 16 units: code-0 delay 1.52 ns tt.
- **Control-line decoupling made the code settle over ns.** MIM capacitors on the control lines with
  weak drivers (tau ~ 450 ps) left codes unsettled at the measured edge: erratic steps. First fix: no
  decoupling, pull-downs sized to the group (R C ~ 10 ps); that caused the pulse loss below.
- **Carry steps set by the neighbouring segment (context).** A current-starved inverter's delay depends
  on its input slope, so a thermometer segment added more delay when the segment before it was loaded:
  carries of 6 and 18.5 ps (tt) against 10 ps steps. Fix: a small isolating inverter after each segment.
- **Rise/fall asymmetry of an nmos-only gate capacitor.** Gate on the node, source/drain on the control
  line: about 1.7 times more charge on a falling swing than on a rising one. With nodes a and b driven
  by edges of different shape, each unit added ~0.6 ps more to falling than to rising edges; segments
  alternate in polarity, so odd segments added 10 % more rising delay than even ones: carry 31->32 of
  22 ps (tt), duty drifting 1 % per 16 codes. Fix: each half-unit is an nmos plus a pmos gate capacitor
  (complementary control lines): equal charge on both swings, carries 9.6-10 ps, duty 50.2-50.4 %.
- **A code change pulls a high node down by 0.3 V.** Turning on an nmos gate capacitor whose gate
  (the delay node) is high takes its channel charge from the node, which only the starved current
  (105 uA) restores: the edge entering 75 ps after a change came out 5 ps early.
- **Fast control lines swallowed clock pulses at ss.** With 20-30 ps control edges a code change
  (95->96 and 111->112, ss) hit nodes in mid-swing hard enough to merge two pulses that were inside
  the line: the bench counted 4 lost output edges. Fix: 60 fF MIM on each thermometer control line
  and its active-high copy, 30 fF on each binary line; edges now 100-250 ps at ss, drawing well
  under the starved current. Targeted reruns of those changes and the full sweeps (tt, ss, ff): no
  lost or extra edge.
- **The first edge after a change is not steady.** Even with settled control lines, the edge launched
  right after 15->16 came out 6 ps late at ss (segment 0 recovering from the change; bias settling).
  Fix in the bench: a code changes 1.275 ns before the edge that measures it (still while that
  line's input clock is low); steady-state runs at fixed codes agree with the sweep.
- **Last segment longer than the others at ss.** The output buffer (plain inverters) has another
  input-slope sensitivity than a segment's first stage, so loading segment 7 added 5 ps more than
  any other segment at ss (carry 111->112 of 22.9 ps, step row failed at 20). Fix: the buffer's first
  stage is a current-starved inverter like a segment's, and the isolating inverter is starved too:
  carries 11.8-15.0 ps at ss. A plain isolating inverter also left thermometer segments 2-5 % longer
  than 16 binary units at ss.
- **Startup of the bias and the bias decoupling.** Bias nodes settle over ~6 clock cycles after power-up
  (delay +8 ps); the bench holds code 0 for one extra 5 ns window before measuring.
- **Supply sensitivity far over the FL-4 budget (not mended).** benches/clkpath.sp (signoff sim, 2026-12-20)
  puts the deskew at -2.5 / -3.0 / -3.6 ps per mV at codes 0 / 64 / 127 (typ), -4.1 / -5.1 / -6.0 (slow),
  -1.5 / -2.0 / -2.4 (fast): with clkbuf, 10 mV moves sampling by 39.8 / 67.7 / 26.4 ps against 15 ps.
  Cause: the delay is a starved current into gate capacitors, and both the switches' drive and the
  gate capacitance follow vdd. Tried in scratch decks (tt, code 64, per 10 mV): longer starving gates,
  wider switches, more capacitance on the starving nodes: none below about -25 ps; ideal current
  sources still -17 ps (the switches); 4 x wider switches -1.6 ps with ideal sources, but charge
  sharing on the shared starving node brought back -7 to -13 ps with real devices. A regulated
  low-voltage domain under this line is out: it stops working at 0.9-0.95 V (ss).
- **Current-mode (CML) replacement swallows pulses at high codes when fed by clkbuf (slow).** Scratch
  cell build/scratch/dH.spice (16 NMOS pairs with rppd loads, 56 uA, 6.2 kOhm; NMOS gate units spread
  over the stages; isolating stage; mirror converter): in benches/deskew.sp it met every row at the
  three corners (2026-12-20; step 9.8 / 9.7 / 9.4 ps, range 1066 / 1024 / 1017 ps typ / slow / fast; typ
  a scratch run of the bench on dH, slow and fast signoff sim on its annotated copy) and
  moved -0.6 ps per mV at code 64 and +0.8 at code 127 (slow, scratch step deck), but in
  benches/clkpath.sp at slow the line at code 127 gave no output edge at all. Cause: the input pair
  compares the clock with its own inverted copy, so clkbuf's slower edges (about 65 ps against the
  bench's 50 ps) turn into a duty error; at code 127 each stage's time constant is a large part of
  the half period, so the shorter half-pulse reaches less swing at every stage and shrinks to
  nothing by stage 12 (differential peak +0.35 V at stage 0, +0.08 V at stage 8). Not mended in time:
  the cell kept the starved line (mended in attempt 4: the entries below). Mending needs a duty-neutral input (a reference at the clock's
  midpoint, or both clock phases) and more stage bandwidth at code 127 (fewer units a stage, lower
  R), then the deskew bench at three corners and the clock-path benches. The line also costs
  3.3 mW (typ) against 1.0 mW, and its clock input is 5.2 fF against 2.5 fF.
- **CML line fed by both clock phases still moved 8 ps per 10 mV at slow (attempt 4, first step).**
  The attempt-2 candidate with its input pair taking cki_e against cki_o (line o the reverse) kept
  its pulses at code 127 when fed by clkbuf at slow, but moved -8.2 / +2.8 / -8.1 ps per 10 mV at
  codes 0 / 127 / 64 (scratch deck: clkbuf and four deskews, two of them on a supply 10 mV higher,
  2026-12-20). Causes, found by reading the crossings stage by stage in a scratch deck: the
  reference's XMN2 sat at 0.12 V of drain-source voltage (pg at 0.28 V with a 16u/4u pmos mirror), so
  the tail current rose 1.95 % for +10 mV; and at code 127 the stages reached only +-0.17 V of their
  +-0.33 V differential swing, so the converter's offset, which follows vdd, turned into time (+4.9 ps
  from p17 to co). Fix: a 64u/4u mirror (pg 0.50 V, +0.58 % for +10 mV) and a 1.4:1 copy, which gives
  64 uA and +-0.45 V at slow; code 127 then swings +-0.29 V at stage 16 and the line moves -4.6 /
  -4.4 ps per 10 mV at codes 0 / 127 (scratch, ideal 65 ps clock edges).
- **Two converters with swapped inputs and cross-coupled inverters moved the line more.** Meant to
  cancel the converter's offset, they added a CMOS stage: -6.9 ps per 10 mV at code 0 against -4.7
  for one converter and one inverter (slow, scratch). Fix: one mirror-loaded converter and one
  inverter, fed by a full-swing isolating stage.
- **3 um pairs cut the range below the plan.** Wider pairs switch on a smaller part of the input
  edge, so a unit adds less delay: range 832 ps at slow (plan 900; signoff sim deskew --corner
  slow on that cell, 2026-12-20). Fix: pairs back to 1.4 um (range 980 ps at slow).
- **First clock edge lost with both clock inputs low.** With both inputs low the input pair carries
  no current, the line rests balanced and the converter's rest level puts the output high, so the
  first rising clock edge gave no rising output edge: the deskew bench read line e one period long
  (2408 against 1408 ps at slow, line_diff_ps 1001), and the model's deskew table starts its two
  clocks the same way. Fix: a pseudo-nmos nor of the two inputs sinks a few uA from p0 while both
  are low, so the line rests clock-low; first edges then come out at the steady delay less 55 ps
  (slow, scratch), and the bench reads line_diff_ps 0.1.
- **Clock input 7.5 fF.** The two-phase input with 1.4 um input pairs and a static nor with
  0.15u/1u pmos gates on the clocks loaded each clock input with 7.5 fF (deskew bench, slow), above
  the 6 fF a bit that the clock-path benches assume. Fix: a 1 um input pair and a pseudo-nmos nor
  (only two minimum nmos gates on each clock): 3.85 fF.
- **Reference too slow to start from zero.** The 64u/4u pmos mirror and its two 89.6u/4u copies put
  about 18 pF on pg. From a 2 ns supply ramp at slow the reference had not started after 12 ns
  (scratch), and benches/clkpath_drift.sp at slow, which powers up from zero, found no sck edge from
  24 ns (`signoff sim signoff/ashwire.toml clkpath_drift --corner slow`, 2026-12-20); the deskew,
  clkpath and lane benches start from the operating point and did not see it. A stronger start-up
  alone started it at 13 ns with pg overshooting to 0.42 V (0.50 V settled) and still settling at
  20 ns: the loop's pole is pg's capacitance over the diode's gm. Fix: the same W/L at 1 um gate
  length (mirror 16u/1u, copies 22.4u/1u, 1/16 of the gate) and a start-up pull-down of 1u/0.13u
  with a 0.15u/0.5u pull-up on its gate: running within 4 ns, pg within 2 mV of its operating
  point at 20 ns (scratch, slow). The reference then moves +0.68 % for +10 mV at slow (0.58 % with
  4 um gates).
- **More current at fast with the stronger start-up.** With the 16u/1u mirror and the 0.15u/0.5u
  start-up pull-up, the deskew bench at fast read 4468 uW against 3361 uW for the 64u/4u version with
  the weak start-up, and a code-0 delay of 866 against 968 ps (`signoff sim signoff/ashwire.toml
  deskew --corner fast`, 2026-12-20); every row still held. Cause (op of the cell, code 64, clocks
  static, 2026-12-21): at -40 C n1 sits at only 0.57 to 0.60 V, so XMS2 (1u) lost to XMS1 and st sat
  at 0.49 / 0.57 / 0.63 V at ff 1.26 V / tt 1.2 V / ss 1.14 V; XMS3 then sank 6.5 / 8.2 / 7.8 uA
  from pg, and the loop, whose two sides no longer carried equal currents, raised the tail copy from
  52.7 to 72.0 uA at ff, 1.26 V, -40 C (4345 against 3287 uW). The fast corner is at -40 C, so the
  deskew bench saw it there; typ and slow (27 and 125 C) did not. Fix: XMS1 0.15u/2u, XMS2 2u: st at
  0.02 to 0.04 V at -40 C over ff/tt/ss and 1.14/1.26 V (op); from a 2 ns ramp at slow the reference
  runs about 4 ns after the ramp (st low by 6 ns, against 4 ns before; scratch, ss 1.14 V, 125 and
  -40 C). Deskew bench at fast: 3412 uW, code 0 at 962 ps, step 9.33 / 6.0 ps, range 991 ps
  (`signoff sim signoff/ashwire.toml deskew --corner fast -j 1`, 2026-12-21).
- **Range under the plan at ff, 125 C, 1.14 V (open).** The issue-5 crossing of the deskew bench at
  fast with `--at temp=125 --at vdd=1.14` (ff, bcs passives) read range 883.6 ps against the plan's
  900 (row deskew_range_plan, a stretch row; deskew_range's 200 met), step 8.1 / 5.06 ps, 4656 uW
  (`signoff sim signoff/ashwire.toml deskew --corner fast --at temp=125 --at vdd=1.14 -j 1`,
  2026-12-21). Likely cause, not checked: the constant-gm reference's current rises with temperature and the bcs rppd loads are
  low, so the swing is large and a unit's gate capacitance adds less delay. Not mended yet. On the
  cell with the rsil-and-rppd reference (below): 881.5 ps, step 8.2 / 5.08 ps, no stray edge, 4709 uW
  (same command, 2026-12-22); ss, 1.14 V, 125 C with res_bcs/cap_bcs 865.4 ps, no stray edge (a
  run.sp copy of the slow run with the passives swapped, ngspice -b, 2026-12-22). The logic trains
  at such a range by placing the centre from a cut window (TL-2; the logic bench's 869 ps test).
- **Clock lost at high codes at ss, -40 C.** The issue-5 crossing of the deskew bench at slow
  with `--at temp=-40` (ss, 1.14 V, wcs passives; the mended start-up) measured codes 0 to about 96
  (1238 to 1911 ps, steps near 9 ps) but lost the clock above: no measurable edge at codes 112 and
  127, 274 stray edges, duty error 39.8 %, 1915 uW (`signoff sim signoff/ashwire.toml deskew
  --corner slow --at temp=-40 -j 1`, 2026-12-21). Cause (scratch decks of the cell alone at static
  codes, 2026-12-22): at code 127 a stage does not settle within a half period, so its swing
  follows the tail current, and the constant-gm reference (all rppd, I ~ 1/(mu R^2)) gave its least
  current cold: tail copy 34.9 uA at ss, 1.14 V, -40 C against 66.8 at ss, 125 C. The swing at
  stage 8 fell to 81 mV at code 127 and 117 mV at code 96 (215 mV at tt, 27 C), and the clock
  died along the line. A larger copy ratio alone (1.4 to 2.0) brought the swing back to 210 mV
  cold but scales every tail by 2.0/1.4, to about 144 uA at ff, 1.26 V, 125 C (100.7 uA measured there at 1.4:1); an all-rsil resistor flattened
  the current over temperature, but ss at 125 C then fell to 46 uA and lost the clock at code 127
  (71 mV at stage 16). Fix: the reference's resistor 60 % rsil (+3100 ppm/K) and 40 % rppd, and a
  1.7:1 copy: tails 50 / 63 uA at ss -40 / 125 C, 69 at tt 27 C, 102 at ff 1.26 V 125 C (op);
  swing at code 127 215 / 252 mV at ss -40 / 125 C. Deskew bench at ss, 1.14 V, -40 C: every code
  of both lines, no stray edge, step 9.75 / 5.8 ps, range 1042 ps (`signoff sim signoff/ashwire.toml
  deskew --corner slow --at temp=-40 -j 1`, 2026-12-22); the clock path there meets FL-4 with
  10.98 ps (`signoff sim signoff/ashwire.toml clkpath --corner slow --at temp=-40 -j 1`,
  2026-12-22). Cost: 3836 against 3269 uW at typ, 4880 against 3412 uW at fast (deskew bench, code 64).
- **The deskew bench's edge count came out as 2.3e-13.** With the passives swapped (ff, 1.26 V,
  -40 C with res_wcs/cap_wcs, a run.sp copy, 2026-12-22) stray_edges printed 2.27374E-13: the counts
  were a mean times a length, in floating point, and rows deskew_stray_edges and deskew_cold_edges
  hold the figure to 0. Fix: each count rounded to a whole number.
- **FL-4 bench: an averaging window straddled a supply step.** The first draft of benches/clkpath.sp
  stepped clkbuf's supply at 36 ns and the deskew's at 50 ns, while the windows before each step
  took sck edges up to 0.25 ns after it. Fix: steps at 37 and 51 ns; every window ends before its step.
- **Clock-path decks: no operating point at ss and -40 C.** benches/clkpath_drift.sp at slow (its -40 C
  point) and benches/clkpath.sp at slow with `--at temp=-40` (the issue-5 crossing) stopped at the
  operating point: gmin and source stepping failed (2026-12-20). An op of clkbuf and the deskew alone,
  and of the two together in a scratch deck, converged at ss and -40 C, so the cause is not found.
  Fix for the drift bench: each run powers up from zero (supply ramped over 2 ns, `uic`), which is also
  what the product sees. Not done for clkpath (its slow run at 125 C converges); the crossing at
  slow and -40 C stays open.
- **DR-7 drift wrapped at slow.** benches/clkpath_drift.sp read phases modulo 1 ns and wrapped each
  move to +-500 ps; at slow the supply move (1.14 to 1.26 V) is larger, so the deck printed dr7_vdd_ps
  +386 ps (e +262, o +386) for a move of about -738 / -614 ps (e / o; 2026-12-20). Reading it as two
  halves through the corner's own point did not help: the slow corner's supply is 1.14 V, so one half
  was the whole move (same print, `signoff sim signoff/ashwire.toml clkpath_drift --corner slow`,
  2026-12-20). Fix: the supply move is read in three 40 mV steps (1.14, 1.18, 1.22, 1.26 V), each
  wrapped to +-500 ps, then added (two more transients a corner).

## Lane script (model/lane.py) and its behavioural stand-ins

- **Behavioural serialiser sent the wrong bits.** The XSPICE stand-ins (model/behavioural.sp) gave
  a TX stream with 41 errors in 323 bits against PRBS7, and the select terms seemed to need
  reordering run after run. Cause: adc_bridge's rise and fall delays default to 1 ns, so every
  digital input, clocks included, arrived a whole ck1g period late. Fix: 1 ps bridges, registers
  with 30 ps clock-to-output and dividers with 1 ps, so a register clocked by a divided clock reads
  the state from before the edge; the select terms were then set by runs with one input high at a
  time, and the slicers' stream came out error-free. The des2to8 stand-in still gave its words out
  of order; it was left as it is, since the transistor cell replaced it.
- **Deskew table read whole periods wrong.** The first table took the first output edge after each
  input edge; past 1 ns of delay that is the edge launched a period earlier (steps of -988 ps). Fix:
  the delay follows on from the last code's, by continuity. Then the last codes of line o read
  831 ps instead of 1832 ps: a code changed while its edge was still inside the line, and the last
  edge fell after the run's end. Fix: codes held 5 ns, delays read one period after the change, the
  run 2 ns longer than the last window.
- **A whole-lane run at code 0 to find the eye centre cost as much as the lane.** The first script
  ran the whole lane twice (a short run at code 0, then the run with the codes); with the
  transistor serialisers and deskew a short run took about 8 minutes at typ. Cause: CPU time goes
  with the number of PSP transistors (about 13 us each per Newton iteration here), and the two ser8s
  hold half of them. Fix: the eye centre and ck0's phase come from a run of the analog front alone
  (drivers fed with ideal edges where ser8's dout puts them, 350 transistors), the deskew table from
  a deskew-alone run at nine codes, and the serialiser's timing from a ser8-alone run.
- **A larger time step does not make the lane faster.** tmax 20 ps instead of 10 ps cut a 15 ns
  run's time points from 2287 to 2124; gear integration raised them to 2942; reltol 2e-3 cut
  iterations by 12 %. Cause: the step is set by truncation error on the many digital edges, not by
  tmax. Kept: trapezoidal, reltol 1e-3, tmax 10 ps.
- **No operating point for the whole lane at fast.** The full deck (two ser8s, two slicers,
  des2to8 and the analog cells) failed at fast: gmin stepping, source stepping and ngspice's
  transient operating point all gave up (the last with NaN in ser8's latches). Cause: a few hundred
  bistable latch nodes solved at once with the biases. First fix: every supply ramped from 0 V over
  1 ns. That failed in turn (next item).
- **With every supply ramped, the eye was closed at all three corners.** The front run's eye read
  -5.3 mV (typ), -11.2 mV (slow), -2.1 mV (fast): out - ref showed only spikes at the data edges.
  Cause: txdrv's reference takes 50 to 100 ns to start from 0 V (a supply-ramp run of txdrv alone,
  typ: the output current was 3 uA at 40 ns and 215 uA at 100 ns): its start-up injector charges
  the 1.2 pF Miller capacitor on ra with a few uA, and the output biases sit behind 20 kOhm and
  1.35 pF filters (27 ns). The lane settles for 30 ns. Fix: the analog cells (drivers, front ends,
  deskew, clkbuf) start from their operating point, which ngspice finds for them at every corner
  (source stepping at fast), and only the logic supplies (ser8, the slicers, des2to8) ramp; the
  resets set the logic. txdrv's start-up time stays a datasheet item. Since then: the slicers start
  from their operating point too (FL-6), and txdrv has a new start-up (replica detectors, rows
  txdrv_startup: 26.2/31.1/24.4 ns typ/slow/fast, benches/txdrv_pwrup.sp, 2026-12-20).


- **The lane's cost (FL-7): 5.8 to 7.0 CPU s a bit, against 3 (not reached).** Profile of a 12 ns
  window of the whole lane at typ (scratch deck from full_run, ngspice's own counts, 2026-12-20):
  83 % of the time is device evaluation (1,656 PSP devices, about 13 us each an iteration),
  factor and solve 14 %; 57 time points a bit, 72 % of them at the 10 ps step limit; the operating
  point took 70 s because gmin stepping always failed. Transistors: des2to8 384, deskew 379, ser8
  2 x 172, slicer 2 x 110, txdrv 4 x 43, clkbuf 79, rx_front 4 x 19. Tried, against a reference at
  a 5 ps step limit (sck_e's edges): step limit 20 ps and 40 ps (8 and 18 ps of error on sck_e: not
  kept); reltol 2e-3, abstol 1 nA, vntol 0.1 mV (no change of that error within 0.15 ps, 15 % fewer
  iterations: kept); chgtol 1e-13, vntol 1 mV with abstol 1 uA, trtol 1 at 20 and 40 ps, gear at
  10 ps (2.5 to 8.9 ps of error: not kept); KLU (factor and solve 3 times faster, but no operating
  point once the slicers start from it: kept for the transient only, held at Sparse's operating
  point by .ic); the operating point by source stepping alone (gminsteps=0, 15 s instead of 70 s:
  kept); settling cut by starting the slicers and the clock lane from their operating point (332
  bits simulated for 264 checked, was 359: kept). Result: 4.6 CPU s a bit at typ on a loaded
  machine (lane bench, scratch run of commit fe3132c, 2026-12-20); the rest is device evaluation,
  which only fewer transistors or time points would cut (a lumped des2to8 or deskew would no
  longer be the lane on transistors). Open, in signoff/pending. The figures on the integrated
  branch (new txdrv and rx_front) are 5.3/5.3/6.0 CPU s a bit typ/slow/fast (lane bench, 2026-12-20).
- **The fast operating point failed at trims away from 0.** A scratch lane run at typ with trims
  5/37 (the FL-6 check, commit fe3132c, 2026-12-20) found no operating point by source stepping alone
  (gminsteps=0: "Timestep too small" at xlane.padrx); ngspice's default sequence then found it in
  784 CPU s instead of about 15. Cause not found. Not mended: the lane runs at trims 32/0 today (bit
  0 carries no mismatch), so its runs take the fast path; a lane at a trained non-zero trim may cost
  13 CPU minutes more, and a lane that finds no operating point at all stops with an error.

- **Wall-clock limits failed runs on a loaded machine.** The lane's training harness (Verilator
  build and run) had a 10-minute limit, and every ngspice run of the model, the lane and the
  slicer_offset bench one of 5 to 100 minutes. With about 20 processes on 8 cores the three lane
  runs of 2026-12-20 (19:17 UTC, `signoff sim signoff/ashwire.toml lane --corner X`) stopped at
  "the training harness took over 10 minutes" while it was still compiling. Cause: a limit in
  seconds depends on the machine's load, not on the design. Fix: no wall-clock limits in the
  project's scripts; link_tb stops itself after a fixed count of words, each deck has a fixed
  analysis length, and signoff's own time-out of a bench fails a run that hangs.

- **The slow lane's operating point needs ngspice's whole sequence with the new slicer, and the
  retry's message failed the bench.** With the slicer's resistor-string trim (its OTA-servoed
  string), source stepping alone found no operating point for the whole lane at slow; the second
  option set (ngspice's whole sequence: dynamic gmin stepping) found it after 877 CPU s, and the
  transient then ran (`signoff sim signoff/ashwire.toml lane --corner slow`, 2026-12-20, codes 42/42,
  trims 32/0). signoff still judged the run worthless: the script printed the first attempt's
  ngspice error ("Timestep too small") in its log line, and a bench whose output carries an error
  line is not measured. Fix in the script: a discarded attempt's messages stay in its own log
  (lane_op0.log) and the printed line says which attempt failed and that the next follows, as the
  slicer_offset bench counts its gear retries. Then, with the driver's new start-up as well, the
  first attempt no longer failed quickly: after source stepping ngspice tried its transient operating
  point (optran, armed by default, 10 us of transient) and ran 67 minutes before failing, in CI's run
  of commit b087c9d (2026-12-20); the second attempt then found the point in 56 CPU s. Fix: each
  attempt deselects optran (`optran ... 0 ...` before `op`); on the slow deck of that run (scratch,
  2026-12-20) the first attempt now fails in 56 CPU s and the second finds the point in 58 CPU s.
  The 67 minutes cost that run its slow lane: signoff's 110-minute time-out of the bench stopped it
  during the transient (rows prbs7, eye_height, eye_width, latency and model_agreement at slow gave no
  value). Open: why source stepping fails at slow (typ and fast pass).

- **The lane bench cost 2,000 to 2,600 CPU s a corner (TL-5).** Of it, 1,520 to 1,590 s were the
  transistor lane's transient at 4.6 to 5.5 CPU s a bit, 332 bits simulated for 264 checked, and 480
  to 580 s the model part (`signoff sim signoff/ashwire.toml lane --corner typ|slow -j 1` on commit
  e6c4f9c, 2026-12-21). Cause: des2to8's reset waited until 24 ns for clkbuf's duty servo, and the
  step limit was 10 ps. In those runs the sampling edges come to within 1 ps of their final place by
  12 ns at typ and within about 1.5 ps by 16 ns at slow, and the first copy of word 0 has left the TX
  by 7.5 ns. Fix: des2to8's reset at 12 ns, the checker from 16 ns, 32 words (256 bits), and a step
  limit of 20 ps: against the same code at 10 ps (scratch copy, typ, 2026-12-21) the eye moved by
  0.4 mV and 0.002 UI, the sampling edges by 3.5 ps (latency +3 ps), energy by under 0.01 %, the pad
  swing by 0.5 mV; errors, bits and the trained codes did not move; the transient took 1,063 CPU s
  instead of 1,547 (300 bits). At 20 ps the transient rejects about 5 % of its time points; a 30 ns
  window at 20 ps against 10 ps moved sck_e by 3 to 4.7 ps and the slicer input's crossings by under
  1 ps.

## DR-12 bench (benches/clkbuf_rx_mm.sp)

- **One sample at slow gave no spacing, two at fast no operating point.** With the first bench
  (supply from its operating point, edges counted from the start: ck0's 37th and 44th rising
  edges), sample 4 at slow had fewer than 44 edges by 50 ns, and samples 3 and 4 at fast found no
  operating point (the divider's latches and the self-referenced stage under mismatch). Fix: the
  supply ramps over 1 ns and the edges are counted from a set time (td). Measured from 40 ns, 28
  of 30 samples at slow then read up to 150 ps: rx_front's bias and clkbuf's duty servo had not
  settled. From 90 ns all 30 samples at each corner hold (figures in the review table).

## Logic (rtl/, tb/)

- **The deskew sweep could not run on frames.** The plan's PATTERN sends frames (a marker and 7
  PRBS7 words) through the sweep; a self-synchronising PRBS7 checker on one slicer's decisions
  mispredicts up to 15 of its 64 decisions a frame around the marker, so every code would show
  errors. Cause: a marker is not a PRBS7 run (8 ones). Fix: the sweep runs on plain PRBS7 (sideband
  command 1); frames start with ALIGN, when the markers are needed.
- **Word alignment by the marker's word mod 8 was ambiguous.** The spread of arrival between bits
  (15 UI of skew, about 3 UI of deskew, 8 UI of des2to8 word phase, up to 16 UI of elastic buffer,
  a word of rounding) reaches about 3.7 words, close to half a frame. Fix (before any run): capture
  is armed before TX is told to send frames, so every bit's first marker belongs to the first frame
  and the counts compare directly; word_delay holds up to 7 words.
- **The first bench build never finished.** Verilator wrote 217 MB of C++ for the bench (one
  coroutine of 2.7 million lines). Cause: it unrolled the bench's loops whose bodies hold timed
  tasks (16 trainings in DR-1's loop, 16 register accesses in others), each inlined again. Fix:
  `--unroll-count 1` for the bench build (7.4 MB, about 2 CPU minutes); the RTL's loops are the
  same either way.
- **A retry of CAL failed at once.** After a time-out in CAL the retry re-entered CAL and timed out
  on its first clock. Cause: the phase timer restarted only on a change of phase. Fix: it restarts
  on a retry and on a start.
- **Offset calibration on a retry gave range errors on 5 bits.** Cause: the retry kept the slips
  of the failed attempt's ALIGN; with an odd slip the even bits of a word are slicer_o's decisions,
  so slicer_e's SAR ran against decisions its trim did not move. Fix: the slips and delays clear
  whenever CAL starts.
- **Re-centre never found a window.** With a span of 16 codes (33 swept) no complete window fits:
  the eyes are 36 codes wide in the bench and 38 to 51 in the lane's runs. Fix: span 40 (81 codes)
  by default, a register.
- **The bench waited for ever under a planted fault.** With the trim sign swapped, training
  stopped in CAL and a test waited for DESKEW without a limit. Fix: every wait of the bench is
  bounded by a count of words; past it the test fails.
- **Verilator found a combinational loop** between deskew_ctl's done (combinational of the sweep's
  start) and train_seq. Fix: done is registered.
- **The bench read stale status.** A read right after train_error rose returned the status from
  before the failure. Cause: the status crosses to the APB clock as snapshots, one round trip old.
  Fix: the bench waits 16 APB clocks before reading; the logic description says so.
- **The SAR lands up to one LSB (and a little more with noise) from the offset.** Open: a known
  miss of the bench (offset_cal_within_1lsb); the shared interface's SAR truncates; rounding needs a
  seventh comparison.
- **Codes and trims changed on the RX word clock (DR-10).** The first build put each bit's deskew
  codes and slicer trims out from RX-word-clock registers, so a change could land anywhere in the
  bit's sampling cycle, against DR-10 and the deskew and slicer cells' headers. Fix: bit_ctl_cdc
  retimes them into the bit's own word clock (a request/acknowledge handshake with a held bus) and
  walks the codes at most 8 a transfer; the bench checks that every change reaches the lane on that
  clock's edge (dr10_codes_on_bit_clock).
- **The retiming ate the pipeline words.** The handshake delays a change by up to 16 ns, so 4
  ignored words no longer covered a code step in hardware (by the cells' headers) nor a trim step
  in the stand-in: with 4 ignored words a calibration step, 165 words were counted at the previous
  trim (a copy of the tree, bench test dr10_codes_on_bit_clock, 2026-12-20). Fix: the sweep sets
  the next step's code one word before the step ends (12 words a code kept), and offset_cal
  ignores 7 words a step (18 words more in CAL).
- **The elastic buffers were never shown under a moving clock.** The stand-in kept each bit's word
  clock at a fixed phase while its codes moved. Fix: the stand-in moves it with the e line's delay
  (code_delay.hex, or derived from k); eb_code_walk walks every bit's codes over the whole range in
  mission with 1446 ps of movement: no word lost or wrong (and 956 word errors when the movement is
  made 9000 ps, a changed copy, so the test can fail).
- **A late sideband answer could be taken for the next command's.** The answer was a toggle, so
  any answer ended any wait. Fix: the answer is a pulse as long as its command's, and the RX waits
  for the one that names the command it sent (sideband_late_answer; the old behaviour on a changed
  copy: "it took the late answer").
- **The RX logic was too large.** rx_top synthesised flat to 93,838 cells and 14,916 flops, far too
  many for a flow run in CI. Causes (Yosys stat per module): each of the 16 bits kept up to four
  windows a line and searched every pair after the sweep (deskew_ctl and window_track, 63,700
  cells); every per-bit register had a copy on each side of the APB crossing (about 2,450 flops);
  7-word delays (the bench met at most 1); word alignment by a strobe count a bit, a maximum and 16
  subtractions. A first fix, windows judged as they finish but still a search in every bit, came
  to 60,021 cells. Fix: one deskew engine for the 16 bits, their window searches kept in a ring of
  16 slots and turned once a sweep step; per-bit registers reached through one request and its
  answer (APB wait states); 5-word delays; a delay counter a bit. rx_top then 37,737 cells and
  10,060 flops with its hierarchy kept (36,232 and 9,773 flat), `make rtl-synth`, 2026-12-20
  (39,269 and 10,540 with the deskew's error counts, 38,603 and 10,253 flat, below).
- **DR-5's one-code check was marginal.** dr5_centre_at_code0 failed at 1.01 codes against its
  tolerance of 1 at two commits of this work (before the stand-in's clocks moved), and with +seed=2
  to 13 4 of 24 DR-5 runs landed 1.00 to 1.03 codes off (2 of 24 in the first build). Cause: each
  edge of a measured window is one code uncertain, where the edge code's error probability lies
  between 0 and 1/2 and it passes or fails by chance, so the window's centre (a + b)/2 can lie more
  than half a code from the eye's; the chosen code was the floor of that centre, which for a window
  of an even number of codes took the lower of its two middle codes whatever the edges said: half a
  code more, always downwards (mean -0.25 code). Fix: deskew_ctl counts each line's checker errors
  at a code (5 bits, saturating at 31) instead of flagging them, and a window of an even number of
  codes takes the middle code towards the edge whose failing code just outside it counted fewer
  errors (the eye reaches further out on that side); equal counts take the lower; the check and the
  stand-in are unchanged. Runs: a scratch copy of the bench that also prints each chosen code's
  signed distance from its eye centre, `Vlink_tb +only=dr5_centre_at_code0` and
  `+only=dr5_centre_at_last_code` with `+seed=N`, 2026-12-20: seeds 2 to 13 (24 runs), over one code
  4 before (1.00 to 1.03) and 0 after (largest 0.84); seeds 1 to 24 (48 runs), 4 before and 0 after
  (largest 0.89); mean distance -0.25 code before, -0.06 after; seeds 25 to 100 (152 runs), 10
  before (1.01 to 1.10) and 0 after (largest 0.89). On the model's 16 bits (`signoff sim
  signoff/ashwire.toml model --corner X`, 2026-12-20, this tree and a copy of the one before):
  5/18/9 of the 32 lines typ/slow/fast train one code higher, the timing margin (the least of the
  32) goes from 0.849/0.845/0.857 to 0.864/0.865/0.867 UI, and one line loses (bit 0's slicer_o at
  slow, 0.873 to 0.868 UI: code 43 instead of 42, 7.5 ps from its statistical eye's centre against
  -3.9; probably because the edge codes' counts tell where the eye is open at error probabilities of
  about 1e-3 to 0.3, not at 1e-12). On tb/example_lane (harness, +seed=1 to 8), whose soft edges
  leave several codes uncertain, the largest distance from the eye centres that its generator draws
  (a scratch script) goes from 1.59 to 1.42 codes, the mean from -0.20 to +0.04, and the training
  still takes 1863 to 1869 words. A scratch Monte Carlo of one line with the stand-in's statistics
  (20,000 windows) gave a largest distance of 1.11 codes with the floor, 0.99 with counts saturating
  at 15 and 0.90 at 31, hence 5 bits. Cost: rx_top 39,269 cells and 10,540 flops against 37,737 and
  10,060 (`make rtl-synth`, 2026-12-20). Not rerun: the lane bench, whose transistor bit runs at
  bit 0's trained codes; at slow they are now 42/43 where the README's lane run used 42/42.
- **A code that stopped a bit's word clock froze its own code path (TL-1).** The bit side of
  bit_ctl_cdc ran only on the bit's word clock, which comes through its e line; a code that stops
  the line (a cold deskew above about code 96) left the next transfer unacknowledged, DESKEW timed
  out and the retry's elastic-buffer restart waited on the same dead clock. Shown on a changed copy
  with the watch removed (the bit side's missing flop held at 0; bench tests tl1_*, 2026-12-21):
  tl1_clock_stop_named ended in CAL on a time-out with bit 6 at codes 97/97 and its clock stopped,
  tl1_clock_stop_trained_below found no link, tl1_recentre_clock_stop left bit 4 at 100/101 with
  its clock stopped. Fix: the RX side watches a beat of the bit's clock and resets the bit side
  asynchronously to code 0 while it is missing; the sweep treats the codes from the loss up as
  unknown and the bit is named in LOST_BITS (and FAIL_BITS when nothing was found below).
- **No complete window fitted a short deskew range (TL-2).** With 869 ps for 127 codes (73 codes
  a UI) and windows of 0.93 UI, 8 of the 32 bits planted at 20 phases across a UI had a line with
  no complete window, and training failed on them (a changed copy without cut windows,
  tl2_cut_window_20_phases: no link, 2026-12-21). Fix: windows cut by the sweep's ends are placed
  from a complete failing region and the mean UI measured on the lines that show two (training
  rules, rule 6).
- **LOST_BITS carried an earlier sweep's losses.** The first LOST_BITS was cleared on a request
  to the lost flags of the time, which deskew_ctl keeps until the next sweep starts, so a warm
  training after a cold one still showed every bit (a changed copy of the final tree: "warm again:
  LOST_BITS ffff, not 0" in tl1_clock_stop_named, 1502 in tl1_recentre_clock_stop, 2026-12-21).
  Fix: LOST_BITS gathers the missing word clocks themselves, cleared on each request; both tests
  check it after the warm training.
- **The bench's C++ took most of its CPU.** Verilator copies a task into every place that calls
  it, and the tests formed one coroutine of 51,500 lines, which g++ -Os compiled in 67 CPU s of a
  130 s build. Running each test in its own fork cut the build to about 90 s; making the tests
  and their helpers static methods of one class (Verilator emits each method once) cut the C++
  from 102,000 lines to 57,000, and that class is compiled without optimisation.
- **Writes from the bench's class did not reach the RTL's combinational logic.** After the move
  into a class, no training started: the APB writes set psel and penable but apb_regs' access
  decode never saw them. Cause: Verilator re-evaluates combinational logic after writes made by
  module processes, not after writes inside class methods. Fix: the class sets copies of the bus
  (and of the answer wire's controls) and triggers an event, on which a module process drives
  them; the tests' first words are drawn by the scoreboard's process on request.
- **A figure of a test line was printed as a constant.** tl2_cut_window_20_phases printed "0 of
  32 bits" with no complete window where the count was 8: Verilator folded the count to its
  starting value inside `pass ? $sformatf(...) : why` in the call of report (a class method; the
  same line in a module task printed 8). Fix: the message is formatted in its own statement; a
  scratch check of every $sformatf of the bench against the generated C++ found no other folded
  argument.

## slicer

Figures from runs of 2026-12-20: the slicer bench through signoff (named), else scratch runs of
ngspice on the cell with the kit's corner or mismatch sections.

- **The offset trim was not monotonic under mismatch.** Found by the slicer_offset bench (signoff
  sim signoff/ashwire.toml slicer_offset --corner typ --samples 30): the trimmed threshold after
  calibration was 11.5 to 12.1 mV on three of 30 samples, against the specification's 10 mV (see
  the slicer_offset bench section). Cause: the 6-bit trim switched binary-weighted auxiliary input
  units (0.5 x 0.13 um, one finger of the main pair each) on and off, their gates onto rails c +-
  10.9/43.6/87 mV. Each unit that turned on brought its own threshold mismatch, about 2.6 mV rms a
  unit pair referred to the input, more than the 2.2 mV LSB it was to add: the 3 -> 4 carry stepped
  11 to 14 mV on three samples, and codes -1 to -3 moved the threshold the wrong way on one; the
  SAR then stopped beside the gap. Without mismatch the trim was linear, so the slicer bench never
  saw it. Fix: one auxiliary pair, always on, its gates on two taps of one resistor string centred
  on the input CM and chosen by two PMOS trees; every step is a string segment, all of one sign,
  and the pair's mismatch is one code-independent offset that the calibration removes (the cell
  header, "Trim").
  Scratch scan of all 63 codes on one typ mismatch draw (the kit's mismatch sections, seed 1, the
  cell alone, 500 MHz clock): every step positive, 0.88 to 2.92 mV; code 0 and -0 -8.24/-8.26 mV.
  Seed 2: every step positive, 1.01 to 2.91 mV; code 0 and -0 -6.96/-6.99 mV. (The old trim's
  carries stepped 11 to 14 mV.)
- **A 4-finger always-on pair slowed small decisions at slow.** First cut of the fix: 4 fingers
  (gm ratio 4/10, 5 mV string steps). A scratch run of the slicer bench's first two parts at slow
  (ss, 1.14 V, 125 C): errors_small 5 of 10 at +-2 mV, 1 GHz. With the aux gates on ideal sources the -2 mV
  decisions were still in transition 0.46 ns after the edge; with the pair off all ten were right.
  Cause: the always-on pair draws 40 % of the main pair's current from xp/xn in common mode and
  adds no signal, so xp/xn reach the latch's trip point with less differential voltage. Fix: 2
  fingers (20 %) and gates that swing twice as far (+-160 mV at code 31; the trim stays linear):
  t_cq_2mv 453 ps and errors_small 0 at slow (signoff sim signoff/ashwire.toml slicer --corner slow).
- **xp - xn kept 1.3 mV of the last decision at slow.** Seen in the same runs, with the old trim as
  well: at the sampling edge xp - xn was -1.3 mV after a 1 and +1.2 mV after a 0; with the aux
  pair's lower front-end gain such history counts for more. Fix: M11, a 0.5 um PMOS from xp to xn,
  on in precharge: 0.2 mV.
- **The LSB window is 3.3 % wide.** LSB <= 2 mV with code 31 >= 60 mV leaves 1.935 to 2.0 mV for
  the mean step at every corner. The first 2-finger cut (string s/c 1/80.75) read 1.950 mV, +-60.44
  mV at typ in the slicer bench, and scratch scans put slow under 60 mV. The spread over corners,
  1.8 %, is mostly the string centre's error against the CM (-2.9 mV at slow, +0.5 mV at fast: the
  OTA's gain of about 22 against its mirror's unequal drain voltages), which lowers both the step
  (s follows c) and the aux pair's gm. Fix for now: the bottom units 10.15 um instead of 10.28 um
  (s/c 1/79.9 instead of 1/80.75, 1 % more gain), centring the corners: LSB 1.969/1.945/1.979
  mV, code 31 at +-61.04/60.31/61.36 mV typ/slow/fast (signoff sim signoff/ashwire.toml slicer
  --corner X). Open: a higher-gain OTA would take most of
  the spread away.
- **The bench reads the trim two edges after the operating point.** Its bisection starts each trial
  from the operating point; the aux gates sit behind the trees and 96 fF, and reach their kicked
  steady state only after some ns of clocking. Scratch scans that clock continuously (250 MHz, the
  bench's rate) read 0.8 % more gain at typ (code 31: 60.92 mV against the bench's 60.44 mV, first
  cut). The bench's readings meet the rows at every corner; the continuous reading of the final
  cell was not run at fast (estimated from the first cut's ratio: LSB about 1.995 mV). Open: the
  bench keeps its method.
- **The ceil/floor split moves the aux gates' CM with t0 (open).** The all-code scan above shows a
  step pattern that alternates with t0 and grows with the code: at m = 29..31 the steps are 2.85,
  0.88, 2.92 mV (DNL -0.55..+0.50 LSB). Cause: for odd m the hi tap is half a step further out than
  the lo tap (u(k+1) against l(k)), so the gates' CM sits s/2 = 5 mV above c, and the aux pair's gm
  follows its CM: the odd codes carry about 1.7 % more trim (read from the scans' step pattern). Still monotonic (the
  effect is bounded by 0.017 x 31 = 0.53 LSB), but it halves the smallest step. Fix, not made for
  want of time to run the benches again: a string of half steps (c +- j s/2, j = 1..31) and two
  32-leaf trees, hi = u(m) and lo = l(m), so the CM stays on c at every code (32 PMOS more).

## slicer_offset bench (benches/slicer_offset.py, benches/slicer_offset_top.sv)

Seen in scratch runs of the bench on the typ, slow and fast headers that signoff writes for
mismatch sample 1 and 2 (2026-12-20), unless a run is named.

- **A transient ran 1 us instead of stopping.** The first deck ran a DC sweep of the pad current
  and then the transient in one ngspice run; ngspice then refused the first `stop when time >
  0.55e-9` ("would set breakpoint in the past": the sweep had left its own variable, 150e-6, as the
  time) and d_cosim printed "This VVP simulation has already run and can not be reused". Cause: an
  analysis before the transient. Fix: the DC sweep has its own run of the same netlist; every
  transient prints its operating point's ref - out, and the script fails unless it equals the
  sweep's within 1 uV (the runs then drew the same mismatch; they did, to 0.2 uV).
- **One sample of 30 crashed.** Typ sample 23 of the first 30-sample run stopped with "Timestep
  too small" at 80.5 ns in the calibration run, at a trim change. 30 ps edges on the clock gate
  (10 ps before), gear integration, or 100 ps trim edges each passed it. Fix: 30 ps gate edges, as
  the clocks'; a run whose time step collapses is repeated once with gear integration and counted
  in the figure retries (none in the three 30-sample runs that followed).
- **The calibration never started.** offset_cal's and the wrapper's registers stayed X in d_cosim,
  though the same code ran in Icarus alone. Cause: rst_n was low from t = 0, and Icarus saw no
  falling edge, so the asynchronous resets never acted. Fix: rst_n starts high and falls at
  0.13 ns; the script checks that both trims read code 0 before calibration.
- **"Timestep too small" at the first alter.** The preset switches' control was a B source,
  enable x pulse; altering the enable stepped the control while the pulse was non-zero. Fix: an
  enable switch in series with each preset switch.
- **306 CPU s a sample.** Causes, from ngspice's rusage: XSPICE 'A' devices set trtol to 1 (about
  twice the time points); each pulse source adds four breakpoints a period, each followed by short
  steps; d_cosim adds about a third to every iteration; searches of 10 to 12 bits. Fixes: option
  xtrtol=7 (the bridges and d_cosim are digital; the analog devices keep ngspice's default trtol),
  clocks written as tanh of a sine (no breakpoints; about a quarter fewer iterations), tmax 40 ps
  (10, 20, 40 and 80 ps gave the same figures within one search step, typ sample 1), searches of
  5 to 8 bits in windows about a prediction, and d_cosim only in the calibration's own run: 25,600
  to 29,500 Newton iterations a sample on average, 92 to 102 CPU s a sample on average (at most
  121) in the 30-sample runs of 2026-12-20 with the machine's 8 cores loaded 8 to 11 deep, 64 CPU s
  for one sample on a lighter load: still above the 90 s a sample aimed at.
- **One bisection gave a threshold that depended on the last decision.** At slow the StrongARM
  leaves inputs within about 1.5 mV of its threshold unresolved at 1 GHz (t_cq at +-2 mV is 455 ps
  of the 500 ps evaluation) and keeps its previous output: searches with the output preset low and
  high found flip points 2.9 mV apart (slow, sample 1, slicer alone); 0.05 to 0.3 mV at typ and
  fast. Fix: each test decision follows a preset of q and qb in the precharge half-period before it;
  the threshold is the mean of the rising and falling flip points, and band_mv is printed.
- **The trimmed threshold depended on when it was read.** Read 5 ns after the calibration, slicer_e
  of typ sample 1 gave -0.06 mV at code +10; from the operating point at the same codes +2.44 mV,
  unchanged after 300 ns of clocking. Cause: the trim reference's ladder centre dips about 17 mV at
  a code change, recovers in some 25 ns and overshoots about 10 mV near 45 ns (typ), and the trim's
  gain follows it. Fix: the trimmed threshold is read in a run of its own that starts from the
  operating point at the chosen codes. Open in the slicer: see the report on the trim reference.
- **The SAR's decisions fell in the trim reference's dip.** With 1 ns words and 2 pipeline words
  each counted decision came 1.5 ns after its code change, where the trim is about 6 % weak (typ);
  a change of t5 swaps the 96 fF trim rails (1 % after 5.5 ns typ, 7 ns slow). Fix: after each trim
  change the wrapper keeps the words invalid for 12 word clocks and stops the slicers' clocks
  meanwhile (decisions 13.5 ns after the change, ladder centre about 9 mV low; the product's are
  32 to 160 ns after, up to 10 mV high).
- **Every trimmed search was repeated.** Its window was centred on ref - out = 0 instead of zero
  line current (ref - out = d0), 14 uA off. Fix: centred on d0.
- **The bench's SAR misread slicer_e on the new rx_front (typ sample 4).** A 4-sample typ run of
  the merged branch (the present rx_front, out CM 0.82 V) ended slicer_e at code -10, +7.9 mV,
  though its settled threshold at -11 is +1.4 mV. Cause: with 12 quiet words each counted decision
  fell 13.5 ns after its code change, while the trim reference's ladder centre was still about
  7 mV low; the product counts from 32 ns on. Fix: 30 quiet words (31.5 ns, the product's first
  counted decision); scratch runs of the sample's calibration deck with 30 and 60 quiet words both
  keep -11. Cost: 23 CPU s more for that deck alone; 135 CPU s a sample on average (106 to 189)
  in the 30-sample typ run that followed (signoff sim signoff/ashwire.toml slicer_offset --corner
  typ --samples 30 -j 3, 2026-12-20, the machine loaded about 7 deep), above the 90 s aimed at.
- **The calibration made slicer_o of typ sample 4 worse (10.1 -> 11.5 mV): the trim DAC is not
  monotonic.** Not a bench fault. Slicer_o alone, with ideal inputs at the path's common mode and
  the trim reference settled, gave -9.12, -8.38, -6.37, -5.88, -18.12, -17.62 mV at codes 0 to -5
  (without mismatch: 0, -2.1, -4.4, -6.4, -8.9 mV, 2.17 mV a code): the 3 -> 4 carry is a 12 mV
  step, and codes -1 to -3 move the threshold the wrong way. Through the path, code -4 gives
  -0.25 mV (over-trimmed by 0.25 mV, so the SAR rightly clears t2) and -2, -3 give +10.5, +11.5 mV;
  the SAR's decisions agree with these settled thresholds, and 12, 30 or 60 quiet words all end at
  -3. Cause: each trim bit switches its own auxiliary units (0.5 x 0.13 um), whose mismatch (about
  2.6 mV rms a unit pair referred to the input, from the ten bits of sample 4's two slicers) is
  larger than the 2.2 mV LSB they are meant to add; on the 1x rails a unit's gates see only
  +-10.9 mV. Open in the slicer cell (not changed here): a DAC monotonic by construction, e.g. one
  auxiliary pair that is always on, its gates on two taps of one resistor string selected by the
  code, so the pair's mismatch is one code-independent offset that the calibration removes.
  The 30-sample typ run with 30 quiet words (2026-12-20) missed on three samples, all at this
  carry: sample 4 (slicer_o, -3: 11.6 mV), sample 8 (slicer_e, +3: -12.1 mV; through the path
  +4 gives -0.88 mV, so the 3 -> 4 step is 11.3 mV, and the SAR's decision at +4 fell within 1 mV
  of its flip) and sample 16 (slicer_o, -3: 11.5 mV; -4 gives -2.9 mV, a 14.4 mV step), from
  scratch runs of those samples' decks at the settled trim reference.
- **193 CPU s a sample with the resistor-string trim (FL-7).** Profile of typ sample 1 (signoff
  sim signoff/ashwire.toml slicer_offset --corner typ --samples 2 -j 1, whose second sample was
  stopped, ngspice's rusage, and scratch copies of its decks, 2026-12-21, the machine loaded
  about 8 deep): 208.6 CPU s, of which dc 7.2, code0 51.7, cal 112.5, trimmed 37.0. About 85 % of every run is device evaluation (two
  slicers of 145 transistors and 49 resistors each, and rx_front), at 3.7 to 4.8 Newton iterations
  a time point; parsing takes 2.6 s and the operating point (gmin stepping, about 850 iterations)
  4 to 5 s a run. The cal run's 173 ns are nearly all quiet time at the 40 ps largest step: 5,661
  time points, 25 a ns from that limit alone, the rest after the wrapper's clock events and the
  2 ns polling stops. Tried: tmax 200 ps: code0's thresholds moved by up to 0.75 mV, both codes of
  sample 1 by one LSB, and each run took about 15 % more Newton iterations (fewer, longer steps
  that converge worse). A calibration run without the events and stops (the wrapper clocked by the
  gated clocks, codes and gates on the word clock's edges, the presets' controls at 0, one stop on
  done): 21,566 -> 14,361 Newton iterations and 76 to 80 instead of 111 to 117 CPU s (typ samples 1
  to 4, the old script run alongside), the same codes on samples 1 and 2 (on sample 1 the same SAR
  trace word by word), but slicer_o's code moved on samples 3 and 4 (5 -> 6, -15 -> -17;
  trimmed_o -0.125 -> +0.375 and 3.125 -> -0.125 mV, and sample 4's trimmed_e 2.125 -> 0.125 mV
  through slicer_o's kick). Not kept. Kept: code0's
  operating point starts from the dc run's node voltages at zero pad current (.nodeset; the same
  circuit's operating point): 4 Newton iterations instead of about 850 of gmin stepping, code0's
  figures the same on typ samples 1 to 4, slow sample 1 and fast sample 1 (signoff sim
  signoff/ashwire.toml slicer_offset --corner X, 2026-12-21, against the old script on the same
  headers). Tried in the trimmed run as well (its codes differ from the dc run's): the same figures
  at typ and fast, but at slow sample 1 slicer_o's trimmed threshold read 0.875 instead of
  2.250 mV (band 0 instead of 3.75 mV: at slow the slicer leaves inputs of a few mV unresolved at
  1 GHz and the search follows the run's start), so not kept there. The cut: code0 8,800 to 8,957
  instead of 9,312 to 9,572 Newton iterations on typ samples 1 to 4, under 2 % of a sample's
  37,000 to 38,000 (signoff sim signoff/ashwire.toml slicer_offset --corner typ --samples 4 -j 2,
  2026-12-21: every figure as before, 166 to 203 CPU s a sample against 206 to 210 for the old
  script, a spread set by the machine's load: the same cal run took 84 to 112 CPU s). Not the cut
  FL-7 needs (see the next entry).
- **The bench's calibration result follows its numerics (open).** On typ sample 4 each change of
  the cal run alone moved the codes: the presets' controls at 0 and one stop on done (numerics only,
  same timing): e -11 -> -10, o -15 -> -16; the wrapper's codes on the word clock's edges (0.25 ns
  later) alone: the same; both: e -11, o -17 (scratch runs of the sample's cal deck and the typ
  run above, 2026-12-21). The SAR traces part at slicer_o's first magnitude trial, code -16, 31 ns
  after the trim's largest change (0 -> -16): the present bench read it over-trimmed, the variants
  not, though settled thresholds put -16 between +3.125 mV (-15) and -0.125 mV (-17); so at that
  instant the threshold at -16 lay within the numerics of zero. Slicer_e's decisions follow
  slicer_o's code as well (its kick: sample 4's trimmed_e at -11 is 2.125 mV with slicer_o at -15
  and 0.125 mV with it at -17). The trimmed figure of such a sample moves by one or two LSB (sample
  4: 3.125 mV in the present bench, -0.125 mV with the faster cal run); the rows' verdicts did not
  change on these four samples. Open: a calibration run whose result does not hang on one
  decision per step at sub-LSB margins (for instance more words a step with the input dithered by a
  few tenths of a mV, as noise does in the product) would let the cal run be cut as above.

## Link model (model/blocks.py, pulse.py, stateye.py, train.py, link.py)

- **The serial bit mapping was off by one word.** A first ser8 run held the word 00001111 from reset
  and took dout's first rising edge as serial bit 0. Cause: ser8 sends the word present during reset
  twice (captured at the first ck1g falling edge after rstn and again 4 ns later), so the lane's word
  1 leaves 8 UI after that. Fix: the run sends 00000000 until 8.7 ns (inside the RTL's window after
  ck250's second rising edge, checked in the run) and 00001111 after, so the first rising edge is
  d0 of the lane's word 1; the lane bench checks every replayed bit against its own dout.
- **A clock-lane run cost 155 CPU s for 40 ns.** The driver's input was a PWL of ser8's edges with a
  point every 2 ps; each PWL point is a time step. Fix: points every 10 ps within 50 ps of each
  crossing (36 s, the phase 0.4 ps off), and 24 ns of run instead of 40 (ck0 within 0.2 ps and the
  ck0-to-ck180 spacing within 0.5 ps of their final values from 18 ns on at typ; at slow they ring
  by 1 to 3 ps until about 24 ns, from the duty servo).
- **An .ac sweep to 100 GHz on the pulse grid cost 70 CPU s.** 3277 points, with the noise path's
  ladder in the same matrix. Fix: the noise path in a deck of its own, and the grid carried to
  30 GHz only (rx_front's |Z_T| is 0.07 % of its DC value at 20 GHz): 983 points, 13 s.
- **The slicer's threshold search cost 233 CPU s.** Thirteen slicers bisected side by side with
  `alterparam` and `reset`: each reset re-reads the kit's model libraries (about 7 s a trial).
  Fix: plain DC sources changed with `alter` (no reset), 1.2 ns of evaluation a trial, 9 halvings
  (0.39 mV), six codes measured and three taken as mirrors: 56 s.
- **The replayed eye sat one UI late.** The replay added the pulse's lead twice (in the impulse
  train and in the slice). Found by its eye centre at 1243 ps against the worst-case eye's 744 ps;
  fixed, and the noise-off test compares the replay with the statistical path.
- **A BER floor near 1e-15 inside the statistical eye.** The noise convolution by FFT has a
  round-off of about 1e-16 of the largest bin. Fix: the Gaussian kernel summed directly (8 sigma).
- **The model's eye is 0.04 UI wider than the transistor front end's.** A PRBS run of the front
  (transistors, scratch, typ) gave 393 mV x 0.954 UI, the model's replay of the same bits 397 mV x
  0.99 UI. Cause: rx_front's large-signal response is faster on rising current than on falling: in
  the tx_step run the slicer input crosses 50 % 18 ps later after a falling step than after a
  rising one, the driver's Norton current 5.5 ps; the model's receiver (Z_T, a linear filter, then
  the DC curve) is symmetric by construction, and the pulse uses the mean of the two steps. Fix:
  the asymmetry the model misses (transistors less model, 14 to 17 ps over the corners) enters the
  statistical eye as dual-Dirac deterministic jitter; the eye height, which model_agreement
  compares, moves by under 1 % (393 against 397 mV).
- **The deskew table's first three-code run read falling delays.** With codes 0, 64 and 127, the
  delay was followed from code to code by continuity (nearest edge), and a 64-code step (0.6 ns)
  passes half a period: 1644, 1257, 885 ps. Fix: each later code is the first edge out after the
  last code's delay (the line is monotonic, and 64 codes add less than a period).

- **The model's eye was wider in time than the transistors' (TL-3).** The replay gave 0.986 and
  0.988 UI against the lane's 0.938 and 0.908 at typ and slow, and the statistical eye's duty
  distortion was clamped at zero (0 at slow, where it came out negative) (`signoff sim
  signoff/ashwire.toml lane --corner typ|slow -j 1` on commit e6c4f9c, 2026-12-21). Cause, from the
  lane's own waveforms, each slicer-input crossing grouped by its edge, the ck1g polarity that
  launched it and the run before it: ser8 launches an edge after a lone bit 10.6 ps (rising) and
  5.8 ps (falling) earlier than after a longer run at typ, 16.5 and 8.6 ps at slow, because dout has
  not settled within one UI; the falling edges cross 14 ps after the rising ones on average (front
  end and driver; the tx_step run's isolated steps, 7 to 10 ps); the two ck1g polarities differ by
  up to 2.4 ps at typ and 3.8 ps at slow on falling edges; the inverted aggressors enter the model
  and the lane alike. The pulses, the mean of one rise and one fall after long runs, carry none of
  it. Also, ser8's own run loaded dout with 37 fF and launched 7 ps earlier than into the lane's
  real load (txdrv and the aggressors' inverter, scratch run). First fix: the replay superposes the
  tx_step run's own rising and falling responses (model/edges.py), each edge shifted by ser8's
  delay for its kind (edge, polarity, lone bit before or not) from ser8's run, and the statistical
  eye takes those kinds as deterministic jitter; ser8's run loads dout with 55 fF, the real load's
  delay within 1.6 ps. That met typ and fast (0.938 against 0.940, 0.946 against 0.944) but not slow
  (0.942 against 0.910; lane bench on the branch, 2026-12-21).
- **ser8 launches an edge late when its inputs change next to it.** At slow one falling edge of the
  lane's stream crosses 18 ps later than the rest of its kind and alone sets the lane's eye width
  (0.910 UI, 0.94 without it). ser8 run alone with the lane's words gives the same edge 302.7 ps
  after its ck1g edge against about 276 for its neighbours (scratch run at slow). Cause: the lane
  changes the next word 0.5 ns after ck250 rises, which at slow is 27 ps before the ck1g edge that
  launches d3; ser8's input latches hold their bits on dynamic nodes without keepers, and the
  inputs that change couple into them (with one word and its complement, the same edge moved by
  12 ps; with d3 alone changing, by 1 to 3 ps). It is ser8's own weakness, inside its timing
  contract, and the model must carry it: both benches now run ser8 alone with the lane's own words
  (Lane.ser8_stream, at a 40 ps step, each edge taken against the median of its own run's edges of
  the tx_step run's kind) and shift each edge of the replay and of the statistical eye's jitter by
  it. Not mended in ser8 (its cell is not this block's).
- **A 1e-12 bathtub's edge was set by where the jitter kernel ended.** The Gaussian timing kernel
  stopped at 5 sigma, where it is still 3e-7 of its peak, so at 1e-12 the edge lay where the kernel
  was cut, and an offset kernel, reaching further on one side, moved the two edges of a bathtub
  unequally (a test edge 10 ps late moved them by 10 and 8.8 ps). Fix: the kernel runs to 8 sigma.
  With the edges' timing as well, the typ eye at 1e-12 went from 0.887 to 0.858 UI and the timing
  margin from 0.803 to 0.775 UI (model bench at typ, 2026-12-21).
- **The model bench cost 290 to 600 CPU s a corner (TL-5).** Every deck's operating point failed
  ngspice's direct attempt and went through dynamic gmin stepping, about a thousand iterations
  each: front_ac did it eight times (10,855 iterations, 54 to 77 CPU s), and slicer_trim at every one
  of its nine trials (169 to 214 CPU s). The training harness's build took 133 to 159 CPU s of
  compiling at -Os with precompiled headers, for a run of under a second. Fix: source stepping
  alone first (73 iterations for the six slicers; the same results to 15 uV, front_ac and
  tx_step compared at typ), the slicer's trials at a 50 ps step limit (a decision is a sign; the
  same thresholds at typ, one search step of 0.39 mV apart at two of six codes at slow), the other
  cuts named in the bench's code, and the harness compiled at -O0 as one file (37 to 46 CPU s, the
  same training to the line). At fast source stepping then failed in front_ac's DC sweep from
  -300 uA and at txdrv's operating point once its pads were moved to rx_front's level, and the
  whole deck ran again with the full sequence (56 CPU s); the DC curve is now swept from the
  operating point outward and txdrv's admittance is a deck of its own. The model part of the lane
  bench went from 533/450 to 258/195/256 CPU s typ/slow/fast, 43 to 68 s of it ser8_stream (lane
  bench on the branch, 2026-12-21).
