# fl4_clock_supply, attempt 4: the current-mode deskew line with a two-phase input

Row: fl4_clock_supply (project row, signoff/ashwire.toml; FL-4 of the design review's section "Review
of the built lane"): 10 mV on the clock path's supplies may move sampling by at most 15 ps.

What was built: cells/deskew.spice, a current-mode (CML) line per slicer clock, from attempt 2's
candidate with these changes, its ports unchanged:
- The input pair compares the two clock phases: line e takes cki_e against cki_o, line o cki_o
  against cki_e (ck180 is ck0's complement in the lane, in the deskew bench and in the model's
  deskew table). The line's input crossing is the crossing of the two phases, so clkbuf's edge
  rate makes no duty error; attempt 2 compared the clock with its own inverted copy.
- The constant-gm reference's pmos mirror has a W/L of 16 (16u/1u; attempt 2: 16u/4u): pg sits at
  0.50 V at slow, so the reference's nmos stays saturated, and its current moves +0.68 % for
  +10 mV at slow (attempt 2: +1.95 %). A 1.4:1 copy sets 66 / 56 / 53 uA a stage at slow / typ /
  fast (scratch op of the reference and its copy alone) and about 0.45 V of swing at slow; at code 127 the stages then swing about +-0.29 V of
  +-0.45 V at slow (scratch, with a 64u/4u mirror of the same W/L; attempt 2: +-0.17 of +-0.33 V).
- A stronger start-up (1u/0.13u pull-down on pg): the reference runs within 4 ns of a 2 ns ramp.
- A pseudo-nmos nor of the two clock inputs sinks a few uA from the input pair's node while both
  are low, so the line rests clock-low at power-up and its first rising edge is not lost.
- A 1 um input pair: about 3.9 fF a clock input (attempt 2: 5.2 fF; the starved line 2.4 fF).

Measured (signoff sim signoff/ashwire.toml BENCH --corner C, 2026-12-20, the committed cell;
CPU in user seconds from `time`):
- benches/deskew.sp, typ / slow / fast: step 9.4 / 9.4 / 9.6 ps (limit 20), smallest step 5.8 / 5.8 / 6.1 ps (limit 1),
  range 997 / 983 / 960 ps (limit 200, plan 900), code-0 delay 1017 / 1108 / 866 ps, duty error 2.49 / 4.15 / 0.95 %,
  clock input 3.83 / 3.84 / 4.04 fF, power 3269 / 3274 / 4468 uW (code 64, both lines), no stray or lost edge:
  every deskew row met at the three corners. CPU 1244 / 881 / 1272 s.
- benches/clkpath.sp (FL-4), typ / slow / fast: fl4_ps 6.74 / 11.84 / 6.57 ps (limit 15): met at the three
  corners. Deskew -0.29 to -0.33 / -0.51 to -0.56 / -0.35 to -0.46 ps per mV over codes 0, 64, 127; clkbuf -0.23 to -0.38 / -0.58 to -0.64 / -0.18 to -0.23 ps
  per mV, less than with the starved line (-0.45 / -0.74 / -0.28): the line now reads the crossing
  of ck0 and ck180 rather than ck0 against a threshold of its own, which may be the reason (not
  analysed). Transient peaks (fl4_pk_ps, for the record) 8.9 / 20.1 / 7.2 ps. CPU 1371 / 620 / 1395 s.
- benches/clkpath_drift.sp (DR-7, reported rows; powers up from zero), typ / slow / fast:
  1.14 to 1.26 V -76.7 / -114.3 / -88.7 ps, -40 to 125 C +60.3 / +102.3 / +15.6 ps (the starved
  line: -455.2 / -737.9 / -338.3 and -226.2 / -223.6 / -160.0 ps). CPU 924 / 929 / 997 s.
- Open: at fast the cell draws 4468 uW against 3361 uW for the first version below, and its
  code-0 delay is 866 against 968 ps; most likely the stronger start-up's pull-up (XMS1) is not
  held off by XMS2 at ff and -40 C, so XMS3 pulls pg down and raises every tail's current. Not
  checked by an op run yet; the rows hold there.

A first version (commit f124315: 64u/4u mirror and 89.6u/4u copies, weak start-up; otherwise the
same) met the same rows: deskew step 9.4 / 9.4 / 9.4 ps, range 997 / 980 / 992 ps, duty error
2.42 / 3.98 / 1.69 %, 3.83 / 3.85 / 3.88 fF, 3262 / 3327 / 3361 uW typ / slow / fast; FL-4
5.55 / 10.91 / 3.67 ps; the lane at slow 0 errors in 264 bits (codes 71 / 72, trims 32 / 0,
eye 348.5 mV x 0.912 UI, energy 4.15 pJ/bit of which the deskew 1.67, model agreement 0.55 %,
1986 s). But its reference, with about 18 pF on pg, did not start from zero in time, and
benches/clkpath_drift.sp at slow found no sck edge from 24 ns.

Tried on the way (scratch decks in build/, ideal complementary clocks with 65 ps edges or clkbuf
at slow, two cells on supplies 10 mV apart; doc/failures.md, deskew):
- attempt 2's cell with the two-phase input alone: pulses kept at code 127 with clkbuf at slow,
  but -8.2 / +2.8 / -8.1 ps per 10 mV at codes 0 / 127 / 64: the reference's current (+1.95 %) and
  too little swing at code 127, where the converter's offset turned into time;
- two converters with swapped inputs and a cross-coupled pair of inverters: -6.9 against -4.7 ps
  per 10 mV (one more CMOS stage);
- 3 um pairs: range 832 ps at slow, under the 900 ps plan;
- a static nor with 0.15u/1u pmos gates and a 1.4 um input pair: 7.5 fF a clock input;
- the 64u/4u mirror above: too slow to start.

Not run: the issue-5 crossings of this cell (the deskew bench at slow and -40 C and at fast, 125 C
and 1.14 V; passives against transistors), the lane at typ and fast (energy at typ is estimated
only: about 3.35 - 0.53 + 1.63 = 4.45 pJ/bit from the deskew bench's power), Monte Carlo.

Cost: the cell takes about 3.3 mW at typ against 1.02 mW for the starved line, +1.1 pJ/bit at
2 Gb/s.

Best figure of the four attempts: this attempt, 11.84 ps at slow (6.74 typ, 6.57 fast): the row is met.
