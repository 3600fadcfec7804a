# txdrv_imbalance_pad_range_at, attempt 2: cascoded boosters with their start-up

Row: txdrv_imbalance_pad_range_at (limit 2 %). The cell of attempt 1 with vnc's 0.1 pF to vdd and
B1x's switched cascode gate (cells/txdrv.spice, commit cee25d3; no DC operating point changes).

Figure. Over pad 0.23 to 0.40 V, worst of the five conditions of each corner: typ 1.03 % (125 C,
1.26 V), slow 0.93 % (ss, -40 C, 1.14 V), fast 1.64 % (ff, 125 C, 1.26 V; 1.36 % at 1.14 V); at the
nominal corners 0.23/0.78/0.40 % (`signoff sim signoff/ashwire.toml txdrv_dc --corner typ|slow|fast
-j 1`, 2026-12-21; runs in build/k_txdrv_dc_X). The row is met at every corner and at case, and so is
txdrv_imbalance_pad_range. |Z| at 1 GHz at least 2.38 kOhm (slow, 125 C, 1.26 V), as before.

Booster gain at pad 0.23 V (scratch op runs, 2026-12-21): 41 at ff, 125 C, 1.26 V, 33 at ss, 125 C,
1.14 V, 113 at typ, 186 at ff, -40 C; nk within 1.5 mV of nkr at every one of them.

Crossing (issue 5, passives swapped in the slow and fast run.sp, ngspice -b, 2026-12-21): ss with bcs
5.4 % (its current 43 % high, the open txdrv-crossing), ff with wcs 0.57 %.

Margin. 0.36 % at ff, 125 C, 1.26 V. What is left there (scratch pad sweep of the same cell,
2026-12-21): the N current is 0.9 % lower at pad 0.23 V than at 0.40 V (206.3 against 208.1 uA; nk
0.8 mV below nkr), and the P current (209.7 uA) is 0.7 % above the N current at 0.40 V (B3's level
offset and the P mirror's Vds difference); both would be the next steps if margin is wanted.

Not kept in the product. With this cell the whole lane found no operating point at typ and fast in
either of the lane script's two attempts (the lane bench in `.ci/run` on a clean clone of commit
b8a2348, 2026-12-21); the same operating-point deck with the earlier driver converged in its first
attempt (a scratch copy of the typ deck with only the txdrv section swapped, 2026-12-21). The cell
went back to the earlier driver (commit c0cc3b4); the mend waits on branch h-txhot until the lane's
operating point converges with it.
