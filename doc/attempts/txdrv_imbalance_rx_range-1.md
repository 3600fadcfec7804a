# txdrv_imbalance_rx_range, attempt 1: cascoded boosters (first cut)

Row: txdrv_imbalance_rx_range (P/N imbalance into rx_front at -40 and 125 C, 1.14 and 1.26 V, every
process; limit 2 %). Also row txdrv_imbalance_pad_range_at (the same cell and runs, its own record).

Starting point. The cell of 2026-12-20 gave 2.78 % (ff, 125 C, 1.14 V, pad 0.240 V) and 2.86 % (ff,
125 C, 1.26 V, pad 0.254 V) (`signoff sim signoff/ashwire.toml txdrv_rx --corner fast --at temp=125
--at vdd=1.14,1.26 -j 1`, 2026-12-21, repeating the figures of 2026-12-20). Earlier tries on that cell,
in the design-failure notes (txdrv): the booster's degeneration RB 32 -> 18 um (kept), MNC 24 um / 1 um
(worse), a wider MNC and N switch (variant E).

What was read (scratch op runs of the txdrv_dc deck with device gm and gds, ff, 125 C, 1.26 V, pad
0.23 V): MNC in triode (Vds 0.142 V against a Vdsat of 0.245 V), vcno 27 mV above vcnr, nk 1.9 mV
below nkr. All boosters are one cell, so B1 and B2 differ in level only by their output difference
over the cell's gain, about 15: MB's gm*ro is about 17 at L = 0.5 um, and the load's ro (1.3 MOhm) is
eight times MB's. The sink at Vds = nk moves about 1.4 % a mV. The P side added 0.8 % (B3's level
offset 0.3 %, the P mirror's Vds difference 0.5 %).

What was tried (cells/txdrv.spice in the worktree, not committed in this form). MB cascoded by MBC
(4 um / 0.5 um), whose gate vnc comes from one generator shared by all boosters (a load copy from vbp
into a copy of MBC over 29 kOhm of rppd), so every MB drain sits near 0.25 V; the load cascoded by a
PMOS with its gate at vss; RB 18 -> 15 um to keep the level (scratch sweeps of the pad range at 15
conditions before benching: at most 1.64 %).

Figure. Into rx_front at most 1.43 % (ff, 125 C, 1.26 V; 1.32 % at 1.14 V), 0.13/0.26/0.31 % at
typ/slow/fast (`signoff sim signoff/ashwire.toml txdrv_rx --corner typ|slow|fast -j 1`, 2026-12-21).
Over the pad range (txdrv_dc, same date) at most 1.64 % (ff, 125 C, 1.26 V).

Why it fell short. It met this row, but not the start-up rows: `signoff sim signoff/ashwire.toml
txdrv_pwrup --corner fast -j 1` gave 27.95 ns at fast and 34.93 ns at ff, 125 C, 1.14 V (limit 30).
The cascode gates (about 0.17 pF) were charged by the generator's 8 uA, so no booster could pull its
output down for the first 8 ns, and B1x's turn-off kicked vnc (doc/failures.md, txdrv). Not kept;
attempt 2 adds the start-up changes.
