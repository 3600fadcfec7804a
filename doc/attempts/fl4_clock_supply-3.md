# fl4_clock_supply, attempt 3: clkbuf's inverter chains re-tapered

Row: fl4_clock_supply (at most 15 ps of sampling move for 10 mV on the clock path's supplies).

What was tried: clkbuf's share. A split at slow (scratch, clkbuf alone with 330 fF on each phase)
put about -0.4 ps per 10 mV in its CML stages, -0.7 in the converters and -5.4 in the inverter
chains, whose stages x1 and x2 take about 130 ps each. Re-taper: x1 3u/6u, x2 9u/18u, cross-coupled
pair 6u/12u.

Measured (scratch step deck at slow, 2026-12-20): -5.7 ps per 10 mV against -6.5 for the present
chain, and 40 ps less insertion delay. With the present deskew line (-51 ps per 10 mV at code 64,
slow) the path would still move about 66 ps per 10 mV at slow; not adopted, since the gain is small
and it needs clkbuf's benches and DR-12 at three corners again.

Why it falls short: clkbuf is a tenth of the path's sensitivity; the deskew line is the rest.

Best figure of the three attempts: 67.7 ps per 10 mV at slow, 39.8 at typ, 26.4 at fast (attempt 1,
the product as built; signoff sim signoff/ashwire.toml clkpath --corner X, 2026-12-20). Analysis does
not show the row out of reach: attempt 2's line is about ten times less sensitive, and its failure
(a duty error at its single-ended input) has a known mend; it costs about 1.2 pJ/bit.
