# dr12_spacing, attempt 2: more gain in the servo's fast path

Row: dr12_spacing (at most 25 ps of ck0-to-ck180 spacing error, worst of 30 mismatch samples).

What was tried (scratch copies of clkbuf, 2026-12-20, slow; each bench run is
`signoff sim signoff/ashwire.toml clkbuf --corner slow` from a copy of the tree with the changed cell):
- v1: preamp 32u/2u (ng=8), correction pair 24u/1u (ng=4). Sample 8 of the slow mismatch draw (a
  scratch rerun of that sample's run.sp): 23.6 ps, against 33.8 ps for attempt 1 (the draws follow
  the devices' sizes, so other samples moved too). clkbuf bench: settle_ns 21.3 (attempt 1: 17.3)
  and 39.3 at +-100 mV (attempt 1: 18.3): the loop rings. Delay 524 ps (attempt 1: 518).
- v2: v1's preamp, correction pair 48u/1u (ng=8) on 56 uA: at +-100 mV spacing error 1294 ps and
  settle_ns 59: the loop oscillates.
- v1 with a dominant pole at the preamp (38 fF -> 150 fF or 294 fF on pa/pb): stable, but settle_ns
  23.3 / 22.3 (nominal) and 31.3 / 29.3 (+-100 mV); delay 531 / 535 ps.
- v3: first pair at L = 0.8 um (lower offset, same loop): delay 559 ps at slow, and with the clock
  lane's rx_front (+-90 mV) ck0 no longer ran at 1 GHz (sample 1's measures failed).

Why it falls short: the fast loop is already near its stability edge at slow with +-90 to +-100 mV
in (two poles near 1 ns, the RC means and the preamp, plus the chain's delay); more gain rings, and
a dominant pole slows the recovery from the servo's saturated start. None of these went through the
30-sample row.
