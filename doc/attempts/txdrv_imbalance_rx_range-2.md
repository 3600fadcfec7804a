# txdrv_imbalance_rx_range, attempt 2: cascoded boosters with their start-up

Row: txdrv_imbalance_rx_range (limit 2 %). The cell of attempt 1 with two start-up changes
(cells/txdrv.spice, commit cee25d3): 0.1 pF from vnc to vdd, so vnc rises with the supply ramp to near
its level, and B1x's cascode gate on its own node (vncx), joined to vnc only while su2 and held at vss
after. Neither changes a DC operating point: B1x is cut off in mission mode as before.

Figure. Into rx_front, worst of the five conditions of each corner (nominal and the at cases):
typ 0.64 % (125 C, 1.26 V), slow 0.90 % (ss, -40 C, 1.14 V), fast 1.43 % (ff, 125 C, 1.26 V, pad
0.254 V; 1.32 % at 1.14 V, pad 0.240 V); at the nominal corners 0.13/0.26/0.31 %
(`signoff sim signoff/ashwire.toml txdrv_rx --corner typ|slow|fast -j 1`, 2026-12-21; runs in
build/k_txdrv_rx_X). The row is met at every corner and at case.

The other txdrv rows on this cell, same date and command form: txdrv_imbalance_pad_range(_at) at most
1.64 %, txdrv_zout(_range) at least 2.38 kOhm, txdrv_startup(_range) at most 26.29 ns (21.81/26.11/
17.19 ns typ/slow/fast). Mission currents at typ (pad 0.31 V, txdrv_dc): +201.3/-201.5 uA against
+201.1/-200.6 uA before (+0.09 %, +0.46 %: the N half now reaches the copy of MNd that the weaker
booster left 0.4 mV short). Edges (txdrv): settling 108/130/91 ps, din to zero crossing 76/88/66 ps,
within 2 ps of those before; supply 813/763/887 uW against 803/752/877 uW (+1.1 to 1.4 %, the generator).

Crossing (issue 5, passives swapped in the slow and fast run.sp, ngspice -b, 2026-12-21): 0.07 % at
ss with bcs, 0.49 % at ff with wcs.

Margin. 0.57 % at ff, 125 C, 1.26 V; of the 1.43 % about 0.7 % is the P side (B3's level and the P
mirror), not the N sink (scratch pad sweep of the same cell at ff, 125 C, 1.26 V).

Not kept in the product. With this cell the whole lane found no operating point at typ and fast in
either of the lane script's two attempts (the lane bench in `.ci/run` on a clean clone of commit
b8a2348, 2026-12-21); the same operating-point deck with the earlier driver converged in its first
attempt (a scratch copy of the typ deck with only the txdrv section swapped, 2026-12-21). The cell
went back to the earlier driver (commit c0cc3b4); the mend waits on branch h-txhot until the lane's
operating point converges with it.
