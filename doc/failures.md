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
  the cell keeps the starved line. Mending needs a duty-neutral input (a reference at the clock's
  midpoint, or both clock phases) and more stage bandwidth at code 127 (fewer units a stage, lower
  R), then the deskew bench at three corners and the clock-path benches. The line also costs
  3.3 mW (typ) against 1.0 mW, and its clock input is 5.2 fF against 2.5 fF.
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
- **DR-7 drift wraps at slow (open).** benches/clkpath_drift.sp reads phases modulo 1 ns and wraps each
  move to +-500 ps; at slow the supply move (1.14 to 1.26 V) is larger, so the deck printed dr7_vdd_ps
  +386 ps (e +262, o +386) for a move of about -738 / -614 ps (e / o; 2026-12-20). Fix not made: read the move
  through a middle supply point (1.20 V) so each half stays under 500 ps.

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
  resets set the logic. txdrv's start-up time stays a datasheet item: a faster start-up (a larger
  injector, a bypass of the filters while st is high) is not built yet.

## DR-12 bench (benches/clkbuf_rx_mm.sp)

- **One sample at slow gave no spacing, two at fast no operating point.** With the first bench
  (supply from its operating point, edges counted from the start: ck0's 37th and 44th rising
  edges), sample 4 at slow had fewer than 44 edges by 50 ns, and samples 3 and 4 at fast found no
  operating point (the divider's latches and the self-referenced stage under mismatch). Fix: the
  supply ramps over 1 ns and the edges are counted from a set time (td). Measured from 40 ns, 28
  of 30 samples at slow then read up to 150 ps: rx_front's bias and clkbuf's duty servo had not
  settled. From 90 ns all 30 samples at each corner hold (figures in the review table).
