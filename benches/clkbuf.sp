* clkbuf bench: forwarded-clock buffer, spacing, duty, delay, edge, settling, /4 and power
*
* A bench sine stands in for the clock lane's rx_front out: 1 GHz, +-150 mV about 0.8 V (about
* 0.94 mV/ps at the crossings). It sits at its low level (cm - amp) until tsta, as the lane does
* while its ser8 is held in reset, then runs. Loads are estimates: 330 fF a phase (850 um of spine
* at 0.2 fF/um plus 16 deskew inputs of 10 fF) and 50 fF on ck250.
* Cases (alterparam): nominal; amplitude 100 and 250 mV; common mode 0.65 and 1.0 V. Each prints
*   spacing_err_ps  worst |ck180 rise - ck0 rise - 500 ps| over the steady window (42..62 ns)
*   spacing_mean_ps its signed mean over that window
*   duty_err_ps     worst |ck0 high time - 500 ps| over the steady window
*   t_delay_ps      input rising crossing of its mean to ck0 rising 50 %, mean over the window
*   t_rise_ps       ck0 20-80 % rise, mean over the window
*   settle_ns       from the input starting until |spacing error| stays within 5 ps
*   ck250_ok        1 if ck250 is a clean full-swing /4 of ck0 (period 4 ns +-5 ps, high time
*                   2 ns +-50 ps, fixed lag behind a ck0 rise within +-5 ps, four periods from 42 ns), else 0
*   power_uw        mean vdd power over 46..62 ns, loads included
* The nominal case prints plain names; the others add _a100, _a250, _cm065, _cm100.

.param cm=0.8 amp=0.15 tsta=2n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 SIN({cm} {amp} 1G {tsta} 0 -90)
XDUT in ck0 ck180 ck250 vdd vss clkbuf
Cl0 ck0 0 330f     ; spine plus 16 deskew inputs (estimate)
Cl180 ck180 0 330f ; spine plus 16 deskew inputs (estimate)
Cl250 ck250 0 50f  ; word-clock wire and logic input (estimate)

.control
set sfx = ( x _a100 _a250 _cm065 _cm100 )
let cms = vector(5)
let amps = vector(5)
let cms[0] = 0.8
let amps[0] = 0.15
let cms[1] = 0.8
let amps[1] = 0.10
let cms[2] = 0.8
let amps[2] = 0.25
let cms[3] = 0.65
let amps[3] = 0.15
let cms[4] = 1.0
let amps[4] = 0.15
let tsta = 2e-9
let nper = 59
let wbeg = 42e-9
let wend = 62e-9
let ic = 0
while ic < 5
  let cmv = cms[ic]
  let ampv = amps[ic]
  alterparam cm = $&cmv
  alterparam amp = $&ampv
  reset
  tran 2p 64n 0 2p
  let ii = ic + 1
  if ii = 1
    set s = ""
  else
    set s = "$sfx[$&ii]"
  end
  let vd = v(vdd)[0]
  let vh = vd/2
  let v2 = 0.2*vd
  let v8 = 0.8*vd
  let sp = vector(nper)
  let hi = vector(nper)
  let dl = vector(nper)
  let tin = vector(nper)
  let trs = vector(nper)
  let n = 0
  while n < nper
    let kk = n + 1
    meas tran ti when v(in)=$&cmv rise=$&kk
    meas tran tr0 when v(ck0)=$&vh rise=1 td=$&ti
    meas tran tr1 when v(ck180)=$&vh rise=1 td=$&tr0
    meas tran tf0 when v(ck0)=$&vh fall=1 td=$&tr0
    let tq = ti + 1e-12
    meas tran tr2 when v(ck0)=$&v2 rise=1 td=$&tq
    meas tran tr8 when v(ck0)=$&v8 rise=1 td=$&tr2
    let sp[n] = (tr1 - tr0 - 500e-12)*1e12
    let hi[n] = (tf0 - tr0 - 500e-12)*1e12
    let dl[n] = (tr0 - ti)*1e12
    let trs[n] = (tr8 - tr2)*1e12
    let tin[n] = ti
    let n = n + 1
  end
  * steady window figures
  let spw = 0
  let spm = 0
  let hiw = 0
  let dls = 0
  let trsum = 0
  let nw = 0
  let tset = tin[0]
  let n = 0
  while n < nper
    if abs(sp[n]) > 5
      let tset = tin[n] + 1e-9
    end
    if tin[n] >= wbeg
      if tin[n] <= wend
        let nw = nw + 1
        let spm = spm + sp[n]
        let dls = dls + dl[n]
        let trsum = trsum + trs[n]
        if abs(sp[n]) > spw
          let spw = abs(sp[n])
        end
        if abs(hi[n]) > hiw
          let hiw = abs(hi[n])
        end
      end
    end
    let n = n + 1
  end
  let spm = spm/nw
  let dlm = dls/nw
  let trm = trsum/nw
  let settle = (tset - tsta)*1e9
  echo "spacing_err_ps$s = $&spw"
  echo "spacing_mean_ps$s = $&spm"
  echo "duty_err_ps$s = $&hiw"
  echo "t_delay_ps$s = $&dlm"
  echo "t_rise_ps$s = $&trm"
  echo "settle_ns$s = $&settle"
  * ck250: four rises from 42 ns, their periods, high times and lag behind ck0
  let ok = 1
  let tp = wbeg
  let lag0 = 0
  let j = 0
  while j < 4
    meas tran ra when v(ck250)=$&vh rise=1 td=$&tp
    meas tran fa when v(ck250)=$&vh fall=1 td=$&ra
    let tb = ra - 1e-9
    meas tran ca when v(ck0)=$&vh rise=1 td=$&tb
    let lag = ra - ca
    if j = 0
      let lag0 = lag
    else
      if abs(ra - tp - 4e-9) > 5e-12
        let ok = 0
      end
    end
    if abs(lag - lag0) > 5e-12
      let ok = 0
    end
    if abs(fa - ra - 2e-9) > 50e-12
      let ok = 0
    end
    let tp = ra
    let j = j + 1
  end
  meas tran c2max max v(ck250) from=42n to=62n
  meas tran c2min min v(ck250) from=42n to=62n
  if c2max < 0.9*vd
    let ok = 0
  end
  if c2min > 0.1*vd
    let ok = 0
  end
  echo "ck250_ok$s = $&ok"
  meas tran iavg avg i(Vdd) from=46n to=62n
  let pw = -iavg*vd*1e6
  echo "power_uw$s = $&pw"
  let ic = ic + 1
end
.endc
.end
