# dr12_spacing, attempt 1: clkbuf's duty servo (the present cell)

Row: dr12_spacing (project row, signoff/ashwire.toml; DR-12 of the design review): the ck0-to-ck180
spacing error of clkbuf fed by the clock lane's rx_front, worst of 30 mismatch samples, at most 25 ps.

What was built: clkbuf's self-referenced CML comparator with a duty servo: RC means of ck0 and ck180
(3 kOhm, 294 fF), a weak-inversion NMOS preamp (8u/2u, 21 uA, 23 kOhm loads, 38 fF), and a correction
pair (8u/1u, 28 uA) on the first stage's outputs o1n/o1p.

Figure: `signoff sim signoff/ashwire.toml clkbuf_rx_mm --corner X --samples 30`, bench
benches/clkbuf_rx_mm.sp: worst 20.7 / 33.8 / 17.4 ps typ / slow / fast (earlier runs). Rerun at slow on
2026-12-20 (`--samples 30 -j 2 --out build/b0_slow`): worst 33.76 ps at sample 8, sigma 8.51 ps, 1 of 30
over 25 ps.

Why it falls short (scratch reruns of that run's run.sp, slow, with added measures): the residual is
the raw offset divided by (1 + loop gain). With the correction pair's gates tied (loop open), sample 8's
spacing error is 143.9 ps and the servo leaves 33.8 ps (loop gain about 3.3 at slow); sample 1: -18.9 ps
open, -2.7 ps closed. The part a duty servo can't see (the two chains' delay mismatch, spacing error
plus half the difference of the two phases' high times) is -4.4 to +2.8 ps in the samples read. The
preamp's small-signal gain is about 1.5 at slow instead of the 3 the cell was sized for: the RC means
carry about +-160 mV of differential 1 GHz ripple, which compresses the weak-inversion pair.
