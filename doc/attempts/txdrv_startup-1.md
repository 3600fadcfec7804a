# txdrv_startup, attempt 1: replica detectors, kicks and ties (design W)

Row: txdrv_startup and txdrv_startup_range, 90 % of both driver currents after a 1 ns supply ramp,
limit 30 ns (benches/txdrv_pwrup.sp; pad held at 0.31 V from t = 0).

What was tried. The reference loop was recompensated at ra to ground (0.94 pF with 0.9 kOhm), the
output biases were given their own diodes, and a start-up was added: two replica detectors (a copy of
a loop device against a fraction of the loop's P current) that kick vcp and charge ra while the loop
is low, and a signal su, about 10 ns after the first detector falls, that ties every output bias node
to its loop twin (vbpo-vbp, vcpo-vcp, vcno and vcnp to vcnr). A resistor injection into the P diode,
tried first, was too weak for the P gates and the filter capacitors of that version.

Figure. 90 % after 26.2 / 31.1 / 24.4 ns typ / slow / fast, up to 34.4 ns at 125 C (ff, 1.14 V;
tt 33.2 ns, ss 31.1 ns). Runs: `signoff sim signoff/ashwire.toml txdrv_pwrup --corner typ|slow|fast`,
2026-12-20. The typ and slow runs were repeated on the same cell for attempt 3 (31.07 ns slow,
26.21 ns typ, 33.21 ns tt at 125 C and 1.26 V).

Result: missed at slow and at 125 C. The late current was the N half; the cause as first read was
booster B1 bringing vcno to its level after the ties release at about 22 ns (slow).
