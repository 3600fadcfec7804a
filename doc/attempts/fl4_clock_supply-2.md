# fl4_clock_supply, attempt 2: a current-mode (CML) deskew line

Row: fl4_clock_supply (at most 15 ps of sampling move for 10 mV on the clock path's supplies).

What was built: a deskew line of 16 NMOS differential stages with rppd loads (56 uA, 6.2 kOhm a side)
and switched NMOS gate-capacitor units spread over the stages, an isolating stage and a mirror
converter to CMOS (scratch cell dH, then a hand-written candidate of the same circuit). The delay is
R x C; the supply enters as common mode. Its first stage compares the clock with its own inverted copy.

Measured (2026-12-20): in benches/deskew.sp every deskew row met at the three corners (step 9.8 /
9.7 / 9.4 ps, range 1066 / 1024 / 1017 ps typ / slow / fast; slow and fast `signoff sim` on the
candidate's copy of the tree, typ a scratch run of the bench). Supply step at slow (scratch deck):
code 64 -6.3 ps, code 127 +7.7 ps per 10 mV, against -51 and -61 ps for the starved line; with
clkbuf's -7.4 ps per 10 mV the path would sit near 15 ps at slow (estimate from the two parts, not a
clkpath run). Power of the cell (both lines of a bit) 2.8 / 3.3 / 3.5 mW slow / typ / fast against
0.88 / 1.02 / 1.15 mW; clock input 5.2 fF against 2.4 fF.

Why it falls short: in benches/clkpath.sp at slow, fed by clkbuf, the line at code 127 gave no output
edge. clkbuf's slower edges (about 65 ps against the deskew bench's 50 ps) become a duty error at the
input pair that compares the clock with its inverted copy; at code 127 each stage's time constant is
a large part of the half period, so the shorter half pulse shrinks stage by stage (+0.35 V
differential at stage 0, +0.08 V at stage 8, never positive from stage 12). Not committed.

What a mend needs: a duty-neutral input (both clock phases, or a reference at the clock's midpoint)
and more stage bandwidth at the top codes, then the deskew, clkpath, clkpath_drift and lane benches at
three corners. Its cost in energy: about +2.3 mW a bit, +1.15 pJ/bit at 2 Gb/s (typ 3.35 -> about
4.5 pJ/bit; the energy row's limit is 8, its stretch 5).

Best figure of this attempt: no clkpath figure (the path fails at slow, code 127); the line alone
-6.3 / +7.7 ps per 10 mV at codes 64 / 127, slow.
