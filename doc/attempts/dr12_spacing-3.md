# dr12_spacing, attempt 3: a slow second correction path, and a shorter self-reference

Row: dr12_spacing (at most 25 ps of ck0-to-ck180 spacing error, worst of 30 mismatch samples).

What was built (cells/clkbuf.spice): attempt 1's servo, plus a second correction pair (a copy of the
first, 8u/1u on 28 uA) driven from the preamp's outputs through 10 kOhm and 254 fF (2.7 ns). Below
that path's corner it doubles the servo's gain; at the fast loop's crossover it adds little. The
self-reference resistors Rb1/Rb2 are halved (8.8 -> 4.4 kOhm, tau 4.3 -> 2.2 ns), so the start-up
step of in's mean dies twice as fast and the settling stays inside attempt 1's.

Steps on the way (clkbuf bench at slow, scratch copies, 2026-12-20): the slow path at 5.4 ns settled
in 27.3 ns (it starts saturated, as the whole servo does, from the phases' idle levels); at 2.7 ns
in 23.3 ns; with the halved Rb in 16.3 ns (attempt 1: 17.3).

Figures (2026-12-20, commit ffd75a8):
- Row: `signoff sim signoff/ashwire.toml clkbuf_rx_mm --corner X --samples 30`: worst of 30
  11.78 ps typ (sigma 3.22), 17.74 ps slow (sigma 4.86; attempt 1 33.76 / 8.51), 11.30 ps fast (sigma 3.03).
  The row is met at the corners run.
- clkbuf bench (`signoff sim signoff/ashwire.toml clkbuf --corner X`), nominal (+-100 / +-250 mV):
  settle_ns 13.3 (10.3 / 16.3) typ, 16.3 (12.3 / 20.3) slow, 11.3 (8.3 / 13.3) fast, against
  attempt 1's 8.3 (13.3 / 10.3), 17.3 (18.3 / 12.3), 7.3 (12.3 / 8.3): longer at typ and fast and
  at +-250 mV than attempt 1 (open, doc/failures.md, clkbuf). Delay 390 / 527 / 310 ps (attempt 1: 386 / 518
  / 308), power 3931 / 3179 / 4839 uW (3897 / 3154 / 4789), spacing and duty no larger.
