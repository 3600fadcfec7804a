ashwire DR-12: the clock lane's rx_front into clkbuf, one mismatch sample: spacing, then the clock stopped
* The forwarded clock reaches the receive pad as the driver's +-0.2 mA at 1 GHz (a bench clock
* source standing in for txdrv and the line) with the pad's 150 fF; rx_front's out feeds clkbuf,
* which drives the spine's 170 fF and 16 deskew inputs (10 fF each, estimate) a phase.
* The line is idle (no current) until the clock starts at 1 ns; after 30 cycles the driver goes
* idle again for 200 ns.
* Prints spacing_err_ps: ck180's rising edge minus ck0's minus 500 ps, mean of two cycles 5 ns
* apart, from 23 ns on; spacing_abs_ps its size; stray_edges: edges of ck0, ck180 and ck250 from
* 20 ns after the line went idle to the end; stop_edges: the same in those first 20 ns.
* Run with the row's samples (30 seeds a corner).
Vdd vdd 0 {vdd}
Iclk 0 pad PULSE(-0.2m 0.2m 0.985n 30p 30p 470p 1n 30)
Iidle 0 pad PWL(0 0.2m 0.985n 0.2m 1.015n 0 30.985n 0 31.015n 0.2m)
Cpad pad 0 150f       ; pad plus ESD (the project's own capacitor)
Xfe pad out ref vdd 0 rx_front
Cw_out out 0 10f      ; wire-load estimate: 50 um to clkbuf
Cw_ref ref 0 10f      ; wire-load estimate: ref unused in the clock lane, 50 um of wire
Xcb out ck0 ck180 ck250 vdd 0 clkbuf
Csp0 ck0 0 330f       ; spine estimate: 170 fF plus 16 deskew inputs of 10 fF
Csp180 ck180 0 330f   ; the same on ck180
Cw_250 ck250 0 50f    ; wire-load estimate: the RX word clock's net

.control
* Run from the operating point
* Steps follow the truncation error (trtol 1) up to 1 ns: the idle 200 ns cost few steps, while
* the running clock's edges are still taken in steps of a few ps.
save v(ck0) v(ck180) v(ck250) v(vdd)
option trtol=1
tran 1n 231n

* Measure the spacing
let vh = v(vdd)[0]/2
meas tran t0a when v(ck0)=$&vh rise=1 td=23n
meas tran t1a when v(ck180)=$&vh rise=1 td=23n
meas tran t0b when v(ck0)=$&vh rise=6 td=23n
meas tran t1b when v(ck180)=$&vh rise=6 td=23n
let sp_a = t1a - t0a
let sp_b = t1b - t0b
* ck180 may rise before or after ck0: each spacing is taken modulo 1 ns
let spacing_err_ps = ((sp_a - 1e-9*floor(sp_a/1e-9)) + (sp_b - 1e-9*floor(sp_b/1e-9)))/2*1e12 - 500
let spacing_abs_ps = abs(spacing_err_ps)
echo "spacing_err_ps = $&spacing_err_ps"
echo "spacing_abs_ps = $&spacing_abs_ps"

* Count edges after the stop
let nt = length(time)
let late = time[1,nt-1] ge 51n
let early = (time[1,nt-1] ge 31n)*(time[1,nt-1] lt 51n)
let b0 = v(ck0) gt vh
let b1 = v(ck180) gt vh
let b2 = v(ck250) gt vh
let flips = abs(b0[1,nt-1] - b0[0,nt-2]) + abs(b1[1,nt-1] - b1[0,nt-2]) + abs(b2[1,nt-1] - b2[0,nt-2])
let stray_edges = mean(flips*late)*(nt - 1)
let stop_edges = mean(flips*early)*(nt - 1)
echo "stray_edges = $&stray_edges"
echo "stop_edges = $&stop_edges"
.endc
.end
