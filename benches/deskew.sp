deskew bench: code-to-delay tables of both lines, step, range, duty, input capacitance, power
*
* One transient steps both codes through 0..127, one code every 5 ns (5 clock cycles). A code
* changes while that line's input clock is low (e at 0.95 ns into a cycle, o at 0.45 ns), 1.275 ns
* before the rising edge that measures it: the edge launched right after a change comes out a few
* ps late at ss (the starved nodes recover from the change), the ones after it are steady.
* The measured rising edge leaves the line before the next change (delays up to about 3.7 ns at
* slow; the next change comes 3.725 ns after the launch). Code 0 is held for one extra window.
* Delay of a code: input rising edge (50 %) to output rising edge (50 %). The first output edge
* after power-up fixes the whole number of clock periods in the delay; later codes follow by
* continuity (a step is far below the 1 ns period).
* Duty: output low time from the falling edge launched 0.5 ns before the measured rising edge
* (also after the change) to the measured rising edge; duty error = |low time - 500 ps| / 1 ns.
* Prints: delay_e_ps and delay_o_ps once per code, in code order (the tables; no row reads them),
* step_max_ps, step_min_ps, range_ps (worst of the two lines), delay0_ps (code 0, larger of the
* two), line_diff_ps (largest |e - o| at equal codes), duty_err_pct (worst over all codes and both
* lines), cin_ff (charge drawn by a clock input over its rising edge / vdd, larger of the two),
* power_uw (whole cell, both lines at code 64), stray_edges (output rising edges counted against
* input rising edges: glitches or lost pulses; 0 expected).
* Time step: 20 ps at most. Against a 5 ps run the steps differ by up to 1.1 ps (tt, codes 0-11,
* 2026-12-19); a 30-40 ps step moved them by up to 5 ps.

Xdut cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 cko_e cko_o vdd vss deskew
Vdd vdd 0 {vdd}
Vss vss 0 0
* spine clocks: 1 GHz, 50 ps edges, cki_o 500 ps after cki_e
Vcke cki_e 0 PULSE(0 {vdd} 0.2n 50p 50p 450p 1n)
Vcko cki_o 0 PULSE(0 {vdd} 0.7n 50p 50p 450p 1n)
* codes: a binary count; code k from (k+1)*5 ns - 1.05 ns (e) and - 0.55 ns (o)
Ve0 e0 0 PULSE(0 {vdd} 8.94n 20p 20p 4.98n 10n)
Ve1 e1 0 PULSE(0 {vdd} 13.94n 20p 20p 9.98n 20n)
Ve2 e2 0 PULSE(0 {vdd} 23.94n 20p 20p 19.98n 40n)
Ve3 e3 0 PULSE(0 {vdd} 43.94n 20p 20p 39.98n 80n)
Ve4 e4 0 PULSE(0 {vdd} 83.94n 20p 20p 79.98n 160n)
Ve5 e5 0 PULSE(0 {vdd} 163.94n 20p 20p 159.98n 320n)
Ve6 e6 0 PULSE(0 {vdd} 323.94n 20p 20p 319.98n 640n)
Vo0 o0 0 PULSE(0 {vdd} 9.44n 20p 20p 4.98n 10n)
Vo1 o1 0 PULSE(0 {vdd} 14.44n 20p 20p 9.98n 20n)
Vo2 o2 0 PULSE(0 {vdd} 24.44n 20p 20p 19.98n 40n)
Vo3 o3 0 PULSE(0 {vdd} 44.44n 20p 20p 39.98n 80n)
Vo4 o4 0 PULSE(0 {vdd} 84.44n 20p 20p 79.98n 160n)
Vo5 o5 0 PULSE(0 {vdd} 164.44n 20p 20p 159.98n 320n)
Vo6 o6 0 PULSE(0 {vdd} 324.44n 20p 20p 319.98n 640n)
* load of each output: slicer clock input 15 fF + des2to8 clock input 5 fF + 10 fF wire (estimates)
Cle cko_e 0 30f
Clo cko_o 0 30f

.control
tran 20p 646n
let vh = v(vdd)[0]/2
let w = 5n
let ncode = 128
let de = vector(128)*0
let dd = vector(128)*0
let he = vector(128)*0
let ho = vector(128)*0
* ---- even line: unwrap from the first edge after power-up, then follow code by code ----
meas tran tfirst when v(cko_e)=$&vh rise=1 td=0.225n
let dprev = tfirst - 0.225n
let k = 0
while k < ncode
  let tin = (k+1)*w + 0.225n
  let tmin = tin + dprev - 0.3n
  meas tran tr when v(cko_e)=$&vh rise=1 td=$&tmin
  let tlo = tr - 0.8n
  meas tran tf when v(cko_e)=$&vh fall=1 td=$&tlo
  let de[k] = tr - tin
  let he[k] = tr - tf
  let dprev = tr - tin
  let k = k + 1
end
let trl_e = tr
let tinl_e = tin
* ---- odd line ----
meas tran tfirst when v(cko_o)=$&vh rise=1 td=0.725n
let dprev = tfirst - 0.725n
let k = 0
while k < ncode
  let tin = (k+1)*w + 0.725n
  let tmin = tin + dprev - 0.3n
  meas tran tr when v(cko_o)=$&vh rise=1 td=$&tmin
  let tlo = tr - 0.8n
  meas tran tf when v(cko_o)=$&vh fall=1 td=$&tlo
  let dd[k] = tr - tin
  let ho[k] = tr - tf
  let dprev = tr - tin
  let k = k + 1
end
let trl_o = tr
let tinl_o = tin
* ---- the tables ----
let k = 0
while k < ncode
  let x = de[k]*1e12
  echo delay_e_ps = $&x
  let k = k + 1
end
let k = 0
while k < ncode
  let x = dd[k]*1e12
  echo delay_o_ps = $&x
  let k = k + 1
end
* ---- steps, range, duty, line match ----
let se = de[1,127] - de[0,126]
let so = dd[1,127] - dd[0,126]
let step_max_ps = 1e12*vecmax(se)
if vecmax(so) > vecmax(se)
  let step_max_ps = 1e12*vecmax(so)
end
let step_min_ps = 1e12*vecmin(se)
if vecmin(so) < vecmin(se)
  let step_min_ps = 1e12*vecmin(so)
end
let range_ps = 1e12*(de[127] - de[0])
if dd[127] - dd[0] < de[127] - de[0]
  let range_ps = 1e12*(dd[127] - dd[0])
end
let delay0_ps = 1e12*de[0]
if dd[0] > de[0]
  let delay0_ps = 1e12*dd[0]
end
let line_diff_ps = 1e12*vecmax(abs(de - dd))
let duty_err_pct = 100*vecmax(abs(he - 0.5n))/1n
if 100*vecmax(abs(ho - 0.5n))/1n > duty_err_pct
  let duty_err_pct = 100*vecmax(abs(ho - 0.5n))/1n
end
* ---- power at code 64 (325.95 to 328.95 ns, three whole periods, both lines) ----
meas tran ivdd avg i(Vdd) from=325.95n to=328.95n
let power_uw = -ivdd*v(vdd)[0]*1e6
* ---- input capacitance: charge into each clock input over its rising edge at code 64 ----
meas tran qe integ i(Vcke) from=325.19n to=325.59n
meas tran qo integ i(Vcko) from=325.69n to=326.09n
let cin_ff = -1e15*qe/v(vdd)[0]
if -1e15*qo/v(vdd)[0] > cin_ff
  let cin_ff = -1e15*qo/v(vdd)[0]
end
* ---- stray or lost output edges up to half a period after the last measured edge ----
let np = length(time)
let xe = (v(cko_e) gt vh)*(time lt (trl_e + 0.5n))
let xo = (v(cko_o) gt vh)*(time lt (trl_o + 0.5n))
let re = xe[1,np-1] - xe[0,np-2]
let ro = xo[1,np-1] - xo[0,np-2]
let nre = floor(mean(re gt 0.5)*length(re) + 0.5)
let nro = floor(mean(ro gt 0.5)*length(ro) + 0.5)
let xne = floor((tinl_e - 0.225n)*1e9 + 1.5)
let xno = floor((tinl_o - 0.725n)*1e9 + 1.5)
let stray_edges = abs(nre - xne) + abs(nro - xno)
echo step_max_ps = $&step_max_ps
echo step_min_ps = $&step_min_ps
echo range_ps = $&range_ps
echo delay0_ps = $&delay0_ps
echo line_diff_ps = $&line_diff_ps
echo duty_err_pct = $&duty_err_pct
echo cin_ff = $&cin_ff
echo power_uw = $&power_uw
echo stray_edges = $&stray_edges
.endc
.end
