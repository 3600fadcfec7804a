ashwire DR-7: the sampling phase at a fixed code over temperature and supply
*
* The clock path as in benches/clkpath.sp: a bench sine for the clock lane's rx_front out (1 GHz,
* +-150 mV about 0.8 V), clkbuf, the spine (170 fF a phase plus 15 deskew inputs of 6 fF,
* estimates), one deskew at code 64 on both lines, 30 fF on each sck. The clock lane's rx_front is
* the data bit's cell on the same supply, so against the data the sampling phase moves as this path's
* delay does (their own drifts cancel; not simulated here).
* Seven operating points at the corner's process, each a transient from zero with the supply ramped
* over 2 ns (the operating point of this deck does not converge at ss and -40 C, doc/failures.md),
* read over six rising edges of each sck from 24 ns (clkbuf's duty servo settles within 18 ns at
* slow, benches/clkbuf.sp):
*   the corner itself; supply 1.14, 1.18, 1.22 and 1.26 V at the corner's temperature; -40 C and
*   125 C at the corner's supply.
* Prints (phases are sck rising edges against the sine's rising crossings of its mean, taken modulo
* 1 ns; the supply move is the sum of three 40 mV steps, each wrapped to +-500 ps, so it reads right
* beyond 500 ps; the temperature move is one step):
*   phase_e_ps, phase_o_ps          at the corner
*   dr7_vdd_e_ps, dr7_vdd_o_ps      phase at 1.26 V minus phase at 1.14 V (corner's temperature)
*   dr7_temp_e_ps, dr7_temp_o_ps    phase at 125 C minus phase at -40 C (corner's supply)
*   dr7_vdd_ps, dr7_temp_ps         the larger of the two lines, by size, with its sign
*   dr7_ps_per_mv, dr7_ps_per_k     dr7_vdd_ps / 120 mV and dr7_temp_ps / 165 K
* Limit: each 40 mV supply step and the whole temperature move must stay within +-500 ps. A first
* version read the supply move in one 120 mV step, and at slow printed +262 / +386 ps for e / o,
* that is -738 / -614 ps (doc/failures.md).

.param cm=0.8 amp=0.15 tsta=2n
Vdd vdd 0 PWL(0 0 2n {vdd})   ; power-up ramp: the run starts from zero (uic), no operating point
Vss vss 0 0
Vin in 0 SIN({cm} {amp} 1G {tsta} 0 -90)
Xcb in ck0 ck180 ck250 vdd vss clkbuf
Csp0 ck0 0 170f       ; spine estimate: 850 um a phase at 0.2 fF/um
Csp180 ck180 0 170f   ; the same on ck180
Cdk0 ck0 0 90f        ; the other 15 bits' deskew inputs, 15 x 6 fF (estimate)
Cdk180 ck180 0 90f    ; the same on ck180
C250 ck250 0 50f      ; the RX word clock's net (estimate)
Xdk ck0 ck180 vdd vss vss vss vss vss vss vdd vss vss vss vss vss vss se so vdd vss deskew
Cse se 0 30f          ; slicer clock 15 fF + des2to8 5 fF + 10 fF wire (estimates)
Cso so 0 30f

.control
let ph = vector(14)
let x = vector(6)
let vc = 0
let ip = 0
while ip < 7
  if ip = 1
    alterparam vdd = 1.14
    reset
  end
  if ip = 2
    alterparam vdd = 1.18
    reset
  end
  if ip = 3
    alterparam vdd = 1.22
    reset
  end
  if ip = 4
    alterparam vdd = 1.26
    reset
  end
  if ip = 5
    alterparam vdd = $&vc
    reset
    option temp = -40
  end
  if ip = 6
    alterparam vdd = $&vc
    reset
    option temp = 125
  end
  tran 2p 32n 0 5p uic
  if ip = 0
    let vc = vecmax(v(vdd))
  end
  let vh = vecmax(v(vdd))/2
  let il = 0
  while il < 2
    let k = 0
    while k < 6
      let tk = 2.25e-9 + (22 + k)*1e-9
      if il = 0
        meas tran t1 when v(se)=$&vh rise=1 td=$&tk
      else
        meas tran t1 when v(so)=$&vh rise=1 td=$&tk
      end
      let x[k] = (t1 - tk)*1e12
      let k = k + 1
    end
    let u = x - x[0]
    let u = u - 1000*floor(u/1000 + 0.5)
    let ph[2*ip + il] = x[0] + mean(u)
    let il = il + 1
  end
  let ip = ip + 1
end
* moves: the supply move in three 40 mV steps (1.14, 1.18, 1.22, 1.26 V), each read modulo 1 ns and
* wrapped to +-500 ps, then added, so a whole move beyond 500 ps reads right (at slow it is about
* 700 ps); the temperature move in one step (about 230 ps at most)
let s1 = ph[4,5] - ph[2,3]
let s1 = s1 - 1000*floor(s1/1000 + 0.5)
let s2 = ph[6,7] - ph[4,5]
let s2 = s2 - 1000*floor(s2/1000 + 0.5)
let s3 = ph[8,9] - ph[6,7]
let s3 = s3 - 1000*floor(s3/1000 + 0.5)
let dv = s1 + s2 + s3
let dt = ph[12,13] - ph[10,11]
let dt = dt - 1000*floor(dt/1000 + 0.5)
let pe = ph[0]
let po = ph[1]
let dve = dv[0]
let dvo = dv[1]
let dte = dt[0]
let dto = dt[1]
let dvm = dve
if abs(dvo) > abs(dve)
  let dvm = dvo
end
let dtm = dte
if abs(dto) > abs(dte)
  let dtm = dto
end
let pmv = dvm/120
let pk = dtm/165
echo "phase_e_ps = $&pe"
echo "phase_o_ps = $&po"
echo "dr7_vdd_e_ps = $&dve"
echo "dr7_vdd_o_ps = $&dvo"
echo "dr7_temp_e_ps = $&dte"
echo "dr7_temp_o_ps = $&dto"
echo "dr7_vdd_ps = $&dvm"
echo "dr7_temp_ps = $&dtm"
echo "dr7_ps_per_mv = $&pmv"
echo "dr7_ps_per_k = $&pk"
.endc
.end
