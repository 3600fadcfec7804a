# txdrv_imbalance_pad_range_at, attempt 1: cascoded boosters (first cut)

Row: txdrv_imbalance_pad_range_at (P/N imbalance over pad 0.23 to 0.40 V at -40 and 125 C, 1.14 and
1.26 V, every process; limit 2 %). The same cell and reading as txdrv_imbalance_rx_range attempt 1.

Starting point. 2.87 % (ff, 125 C, 1.14 V) and 3.38 % (ff, 125 C, 1.26 V) (`signoff sim
signoff/ashwire.toml txdrv_dc --corner fast --at temp=125 --at vdd=1.14,1.26 -j 1`, 2026-12-21). In the
worst case (ff, 125 C, 1.26 V) the N current ran from 203.1 uA at pad 0.23 V to 207.6 uA at 0.40 V
against a flat P current of 210.0 uA (scratch run of that deck): nk 1.9 mV below nkr at 0.23 V, and
0.8 % from the P side at every pad voltage.

What was tried. MB cascoded on a shared gate vnc, the load cascoded with its gate at vss, RB 15 um
(the record of txdrv_imbalance_rx_range attempt 1 has the details). Scratch variants swept before
(pad sweep at ff, 125 C, 1.26 V): a load cascode with its gate at vcp (level fell to 0.01 V, current
halved), MB at 2 um / 2 um (gain about 21, not enough), a wide MB at L = 2 um (level did not track over
the corners), MB's drain at 0.21 V (MB in triode, gain 12), the cascode without the load's cascode
(1.94 %, too close to the limit).

Figure. Over the pad range at most 1.64 % (ff, 125 C, 1.26 V; 1.36 % at 1.14 V); typ at most 1.03 %,
slow at most 0.93 % (`signoff sim signoff/ashwire.toml txdrv_dc --corner typ|slow|fast -j 1`,
2026-12-21).

Why it fell short. It met this row, but the start-up rows missed (34.93 ns at ff, 125 C, 1.14 V;
limit 30); not kept (see txdrv_imbalance_rx_range attempt 1).
