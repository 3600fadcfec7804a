# txdrv_startup, attempt 2: the ties' release delay

Row: txdrv_startup and txdrv_startup_range (limit 30 ns), on the cell of attempt 1.

What was tried. The release of all four ties (su) was moved by changing Rsd, the resistor of the
RC delay between the first detector and su (200 um in attempt 1, about 10 ns), so that the ties
would hold the output biases until their loop twins had settled, or release them sooner so that B1
would start sooner.

Figure. At slow (ss, 125 C, 1.14 V): Rsd 100 / 300 / 400 um gave 37.1 / 40.1 / 47.3 ns against
31.1 ns at 200 um. Runs: scratch runs of the power-up run.sp that
`signoff sim signoff/ashwire.toml txdrv_pwrup --corner slow` leaves, with Rsd edited, 2026-12-20.

Result: no delay met the row; 200 um was kept. Why a longer tie made it worse was found in attempt 3:
the P ties load the reference loop while they hold, and their release disturbs it.
