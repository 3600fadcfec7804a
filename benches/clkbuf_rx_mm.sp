ashwire DR-12: the clock lane's rx_front into clkbuf, one mismatch sample: ck0-to-ck180 spacing
* The forwarded clock reaches the receive pad as the driver's +-0.2 mA at 1 GHz (a bench clock
* source standing in for txdrv and the line) with the pad's 150 fF; rx_front's out feeds clkbuf,
* which drives the spine's 170 fF and 16 deskew inputs (10 fF each, estimate) a phase.
* Prints spacing_err_ps: ck180's rising edge minus ck0's minus 500 ps, mean of two cycles 7 ns apart,
* from 90 ns on; spacing_abs_ps its size. Run with the row's samples (30 seeds a corner).
* The supply ramps from 0 V over 1 ns: with some mismatch samples at fast ngspice found no
* operating point for the divider's latches and the self-referenced stage. The 90 ns cover the
* start-up of rx_front's bias and clkbuf's duty servo: measured from 40 ns, 28 of 30 samples at slow
* were still off by up to 150 ps.
Vdd vdd 0 PWL(0 0 1n {vdd})
Iclk 0 pad PULSE(-0.2m 0.2m 0.985n 30p 30p 470p 1n)
Cpad pad 0 150f       ; pad plus ESD (the project's own capacitor)
Xfe pad out ref vdd 0 rx_front
Cw_out out 0 10f      ; wire-load estimate: 50 um to clkbuf
Cw_ref ref 0 10f      ; wire-load estimate: ref unused in the clock lane, 50 um of wire
Xcb out ck0 ck180 ck250 vdd 0 clkbuf
Csp0 ck0 0 330f       ; spine estimate: 170 fF plus 16 deskew inputs of 10 fF
Csp180 ck180 0 330f   ; the same on ck180
Cw_250 ck250 0 50f    ; wire-load estimate: the RX word clock's net
.tran 5p 100n 0 10p
* edges counted from 90 ns on, not from the start (at slow the first edges come later)
.meas tran t0a when v(ck0)={vdd/2} rise=1 td=90n
.meas tran t1a when v(ck180)={vdd/2} rise=1 td=90n
.meas tran t0b when v(ck0)={vdd/2} rise=8 td=90n
.meas tran t1b when v(ck180)={vdd/2} rise=8 td=90n
.meas tran sp_a param='t1a-t0a'
.meas tran sp_b param='t1b-t0b'
* ck180 may rise before or after ck0: each spacing is taken modulo 1 ns
.meas tran spacing_err_ps param='((sp_a-1e-9*floor(sp_a/1e-9))+(sp_b-1e-9*floor(sp_b/1e-9)))/2*1e12-500'
.meas tran spacing_abs_ps param='abs(spacing_err_ps)'
.end
