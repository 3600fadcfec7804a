ashwire FL-4: the clock path's delay per mV of each of its supplies, against the data path's
*
* The clock path after the clock lane's receiver: clkbuf, the spine, a bit's deskew. A bench sine
* stands in for the clock lane's rx_front out (1 GHz, +-150 mV about 0.8 V, as in benches/clkbuf.sp);
* clkbuf drives the spine (170 fF a phase, estimate) and the deskew inputs of all 16 bits: two
* deskews here, A at codes (e 0, o 127) and B at (e 64, o 64), and 14 more as 14 x 6 fF (estimate,
* at or above a deskew clock input as benches/deskew.sp measures it). Each sck carries 30 fF.
* For reference, the data path's own move: rx_front with the driver's +-0.2 mA at 1 GHz into its pad
* (150 fF pad plus ESD), out - ref crossings against the current's edges.
* Each supply steps by +10 mV in 100 ps, one after the other: clkbuf's (vbuf) at 37 ns, the
* deskews' (vdsk) at 51 ns, rx_front's (vrxf) at 51 ns (the data path is a separate circuit).
* Edge times are sck rising edges (50 %) against the bench sine's rising crossings of its mean
* (fixed times); data edges are out - ref crossings against the current's edges.
* Prints, per line (a0 = deskew A line e at code 0, a127 = A line o at 127, b64 = B line e at 64,
* b64o = B line o at 64), in ps per mV (a move per mV of the stepped supply, settled: mean over the
* 6 ns before the next event against the mean over the 6 ns before the step):
*   buf_<line>_ps_mv   sck's move per mV of clkbuf's supply
*   dsk_<line>_ps_mv   sck's move per mV of the deskew's supply
*   pk_buf_<line>_ps, pk_dsk_<line>_ps  the largest |move| of a single edge from the step to the
*                      end of its window, ps for the 10 mV step (transient, for the record)
*   rxf_ps_mv          the data path's move per mV of rx_front's supply (reference: the clock
*                      lane's rx_front is the same cell, so data and clock move alike)
*   fl4_ps             sampling moved by 10 mV on both clock-path supplies at once, worst line,
*                      counted without sign: 10 x (|buf_ps_mv| + |dsk_ps_mv|) (FL-4 row, max 15)
*   fl4_pk_ps          the same from the transient peaks (for the record)

.param cm=0.8 amp=0.15 tsta=2n dv=0.01
Vbuf vbuf 0 PWL(0 {vdd} 37n {vdd} 37.1n {vdd+dv})
Vdsk vdsk 0 PWL(0 {vdd} 51n {vdd} 51.1n {vdd+dv})
Vrxf vrxf 0 PWL(0 {vdd} 51n {vdd} 51.1n {vdd+dv})
Vlog vlog 0 {vdd}
Vss vss 0 0
Vin in 0 SIN({cm} {amp} 1G {tsta} 0 -90)
Xcb in ck0 ck180 ck250 vbuf vss clkbuf
Csp0 ck0 0 170f       ; spine estimate: 850 um a phase at 0.2 fF/um
Csp180 ck180 0 170f   ; the same on ck180
Cdk0 ck0 0 84f        ; the other 14 bits' deskew inputs, 14 x 6 fF (estimate)
Cdk180 ck180 0 84f    ; the same on ck180
C250 ck250 0 50f      ; the RX word clock's net (estimate)
* deskew A: e at code 0, o at code 127; deskew B: both at code 64
XdA ck0 ck180 vss vss vss vss vss vss vss vlog vlog vlog vlog vlog vlog vlog sa_e sa_o vdsk vss deskew
XdB ck0 ck180 vlog vss vss vss vss vss vss vlog vss vss vss vss vss vss sb_e sb_o vdsk vss deskew
Ca_e sa_e 0 30f       ; slicer clock 15 fF + des2to8 5 fF + 10 fF wire (estimates)
Ca_o sa_o 0 30f
Cb_e sb_e 0 30f
Cb_o sb_o 0 30f
* data path reference
Ipad 0 pad PULSE(-0.2m 0.2m 0.985n 30p 30p 470p 1n)
Cpad pad 0 150f       ; pad plus ESD (the project's own capacitor)
Xfe pad out ref vrxf vss rx_front
Cw_out out 0 6f       ; wire-load estimate: 30 um to the slicers
Cw_ref ref 0 6f

.control
tran 2p 66n 0 5p
* edge k: the sine's k-th rising crossing of its mean is at tsta + 0.25 ns + k ns
let nk = 64
let va = vector(nk)
let vb = vector(nk)
let vc = vector(nk)
let vd = vector(nk)
let vr = vector(nk)
let vh = v(vbuf)[0]/2
let k = 28
while k < 63
  let tk = 2.25e-9 + k*1e-9
  meas tran t1 when v(sa_e)=$&vh rise=1 td=$&tk
  meas tran t2 when v(sa_o)=$&vh rise=1 td=$&tk
  meas tran t3 when v(sb_e)=$&vh rise=1 td=$&tk
  meas tran t4 when v(sb_o)=$&vh rise=1 td=$&tk
  let tq = k*1e-9 + 0.985e-9
  meas tran t5 when v(out)=v(ref) cross=1 td=$&tq
  let va[k] = (t1 - tk)*1e12
  let vb[k] = (t2 - tk)*1e12
  let vc[k] = (t3 - tk)*1e12
  let vd[k] = (t4 - tk)*1e12
  let vr[k] = (t5 - tq)*1e12
  let k = k + 1
end
* window means and moves; an edge's time is taken modulo 1 ns about its window's first edge
let lines = vector(5)
set names = ( a0 a127 b64 b64o rxf )
let fl4 = 0
let fl4pk = 0
let il = 0
while il < 5
  if il = 0
    let w = va
  end
  if il = 1
    let w = vb
  end
  if il = 2
    let w = vc
  end
  if il = 3
    let w = vd
  end
  if il = 4
    let w = vr
  end
  let ref = w[28]
  let pp = 1000
  if il = 4
    let pp = 500
  end
  let u = w
  let j = 28
  while j < 63
    let x = w[j] - ref
    let x = x - pp*floor(x/pp + 0.5)
    let u[j] = x
    let j = j + 1
  end
  let m0 = mean(u[28,33])
  let m1 = mean(u[42,47])
  let m2 = mean(u[56,61])
  let sb = (m1 - m0)/10
  let sd = (m2 - m1)/10
  let pb = vecmax(abs(u[34,47] - m0))
  let pd = vecmax(abs(u[48,61] - m1))
  let nn = il + 1
  if il < 4
    echo "buf_$names[$&nn]_ps_mv = $&sb"
    echo "dsk_$names[$&nn]_ps_mv = $&sd"
    echo "pk_buf_$names[$&nn]_ps = $&pb"
    echo "pk_dsk_$names[$&nn]_ps = $&pd"
    let f = 10*(abs(sb) + abs(sd))
    let fp = pb + pd
    if f > fl4
      let fl4 = f
    end
    if fp > fl4pk
      let fl4pk = fp
    end
  else
    echo "rxf_ps_mv = $&sd"
  end
  let il = il + 1
end
echo "fl4_ps = $&fl4"
echo "fl4_pk_ps = $&fl4pk"
.endc
.end
