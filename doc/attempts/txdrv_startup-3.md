# txdrv_startup, attempt 3: P ties released with the kick, and a start-up booster on vcno

Row: txdrv_startup and txdrv_startup_range (limit 30 ns).

What was read. Node waveforms of both instances of the power-up bench (scratch run, tt, 125 C,
1.26 V, the cell of attempt 1; 33.2 ns, the N half late):
- The P ties held the output P diode, its two 0.15 pF capacitors and MPS's gate on the loop's vbp and
  vcp until su fell at about 15 ns. The loop rang after the release: x went from 594 mV at 15 ns to
  696 mV at 20 ns (final 634 mV), so the loop current was 10 % high at 20 ns and settled near 30 ns.
- While tied, vcno, vcnr and vcnp sat together at about 0.40 V, while their own levels are 0.48 to
  0.49 V; after the release B1 (2 units on 0.34 pF) brought vcno up with a time constant of about
  12 ns. The sink works at Vds = nk (72 mV there) and follows nk closely: at 30 ns nk was 9 mV low
  and the N current 12 % low.
- Without the P ties (scratch) the N half met 90 % at 6.2 ns but the P half took 43 ns: the output
  P diode slews alone with a time constant of about 9 ns, and its level sits 26 mV above vbp.

What was changed (cells/txdrv.spice). The P ties (vbpo-vbp, vcpo-vcp) hold only while the kick is
on (stk, until the loop current reaches half), so the loop settles with its own nodes from then on.
A second booster B1x, 4 units of a switched copy of the booster cell, joins B1 on nk and vcno through
switches until su2 falls (an RC delay twice su's); its bias comes from vbp through a switch while
su2 and is held at vdd afterwards, and its follower output is grounded, so in mission mode it draws
no current and does not load nk or vcno. Two first cuts of the switching moved the operating point
(doc/failures.md, txdrv) and were mended.

Figure. 90 % of both currents after 19.15 / 25.77 / 10.15 ns typ / slow / fast; at the rows' at
cases (-40 and 125 C, 1.14 and 1.26 V) at most 25.59 ns (tt), 25.77 ns (ss) and 26.07 ns (ff, 125 C,
1.14 V). Runs: `signoff sim signoff/ashwire.toml txdrv_pwrup --corner typ|slow|fast -j 1`,
2026-12-20. The other txdrv benches (txdrv, txdrv_dc, txdrv_rx, typ/slow/fast with their at cases)
give the same figures as the cell before the change, to 0.03 %; one txdrv_rx figure (ss, -40 C,
1.14 V) came out 0.76 % instead of 1.05 %, which an operating point at tight tolerances (reltol 1e-6)
shows to be the bench's solver tolerance: 1.048 % with the change, 1.045 % without (scratch runs of
that run.sp).
Crossing (issue 5, not a row): ss with bcs passives 33.25 ns (its current is 45 % high, the open
txdrv-crossing), ff with wcs passives 18.65 ns (the slow and fast run.sp with passives swapped).

Result: the rows are met at every corner and at case, with about 4 ns of margin at 125 C, where
the P output diode (about 9 ns a time constant alone) is now the last to settle.
