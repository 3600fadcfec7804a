* slicer bench: clock-to-q, small-input decisions, offset trim (LSB and range), power, input capacitance
*
* One slicer, inputs from ideal sources at a common mode of 0.8 V (rx_front's output CM), clock a
* full-swing 1 GHz CMOS square wave with 30 ps edges, q and qb each loaded with 12 fF (des2to8's
* input buffer plus about 10 fF of wire, estimate). Codes from sources at 0 or vdd.
* 1. +-20 mV (inp - inn), sign alternating every cycle, code 0: t_cq_rise_ps and t_cq_fall_ps (ck
*    rising 50 % to q 50 %, cycles 5 and 6), t_cq_ps the larger; t_settle_ps (ck rising to the later
*    of q and qb within 10 % of its rail); power_uw (vdd current over cycles 3-8, data toggling
*    every cycle, trim reference included).
* 2. +-2 mV, alternating, code 0, 12 cycles at 1 GHz: errors_small counts wrong q (read just
*    before the next ck rising edge, cycles 2-11); t_cq_2mv_ps the slower q edge at +-2 mV.
* 3. Switching threshold by bisection of a DC input (16 halvings of +-150 mV, 5 uV), at codes 0,
*    +1, +31 and -31 (t5 = 1): offset0_mv, trim_step1_mv (code +1 less code 0), trim_range_pos_mv,
*    trim_range_neg_mv, trim_lsb_mv = (range_pos - range_neg)/62. This search clocks at 250 MHz
*    (2 ns of evaluation) so that inputs of a few uV resolve: the threshold is a property of the
*    sampling instant, not of the time left to regenerate.
* 4. cin_ff: input capacitance of inp from .ac at 1 GHz, in precharge (ck low) and in evaluation
*    (ck high, static); the larger is printed, both as cin_pre_ff and cin_eval_ff.
.param vcm=0.8 vin=0.02 vdc=0 tper=1n thi=470p
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 ckdc=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 dc {ckdc*vdd} pulse(0 {vdd} 0.5n 30p 30p {thi} {tper})
Vp inp 0 dc {vcm} pulse({vcm+vin/2+vdc/2} {vcm-vin/2+vdc/2} 1.25n 20p 20p 980p 2n) ac 1
Vn inn 0 dc {vcm} pulse({vcm-vin/2-vdc/2} {vcm+vin/2-vdc/2} 1.25n 20p 20p 980p 2n)
V5 t5 0 {c5*vdd}
V4 t4 0 {c4*vdd}
V3 t3 0 {c3*vdd}
V2 t2 0 {c2*vdd}
V1 t1 0 {c1*vdd}
V0 t0 0 {c0*vdd}
XDUT inp inn ck t5 t4 t3 t2 t1 t0 q qb vdd vss slicer
Cq q 0 12f
Cqb qb 0 12f
.control
* ---- 1: +-20 mV at 1 GHz ----
tran 1p 9n
let vddv = v(vdd)[0]
let vh = vddv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
set vhs = "$&vh"
meas tran tqr trig v(ck) val=$vhs rise=5 targ v(q) val=$vhs rise=1 td=4.4n
meas tran tqf trig v(ck) val=$vhs rise=6 targ v(q) val=$vhs fall=1 td=5.4n
meas tran tsr trig v(ck) val=$vhs rise=5 targ v(qb) val=$&v10 fall=1 td=4.4n
meas tran tsf trig v(ck) val=$vhs rise=6 targ v(q) val=$&v10 fall=1 td=5.4n
meas tran tsr2 trig v(ck) val=$vhs rise=5 targ v(q) val=$&v90 rise=1 td=4.4n
meas tran tsf2 trig v(ck) val=$vhs rise=6 targ v(qb) val=$&v90 rise=1 td=5.4n
meas tran iavg avg i(vdd) from=2.5n to=8.5n
let t_cq_rise_ps = tqr*1e12
let t_cq_fall_ps = tqf*1e12
let t_cq_ps = t_cq_rise_ps
if t_cq_fall_ps gt t_cq_ps
  let t_cq_ps = t_cq_fall_ps
end
let t_settle_ps = tsr*1e12
if tsf*1e12 gt t_settle_ps
  let t_settle_ps = tsf*1e12
end
if tsr2*1e12 gt t_settle_ps
  let t_settle_ps = tsr2*1e12
end
if tsf2*1e12 gt t_settle_ps
  let t_settle_ps = tsf2*1e12
end
let power_uw = -iavg*vddv*1e6
echo t_cq_rise_ps = $&t_cq_rise_ps
echo t_cq_fall_ps = $&t_cq_fall_ps
echo t_cq_ps = $&t_cq_ps
echo t_settle_ps = $&t_settle_ps
echo power_uw = $&power_uw
* ---- 2: +-2 mV at 1 GHz ----
alterparam vin = 2e-3
reset
tran 1p 12.6n
meas tran tqr2 trig v(ck) val=$vhs rise=9 targ v(q) val=$vhs rise=1 td=8.4n
meas tran tqf2 trig v(ck) val=$vhs rise=10 targ v(q) val=$vhs fall=1 td=9.4n
let t_cq_2mv_ps = tqr2*1e12
if tqf2*1e12 gt t_cq_2mv_ps
  let t_cq_2mv_ps = tqf2*1e12
end
let errs = 0
let k = 2
while k lt 12
  let tk = 0.5e-9 + k*1e-9 + 0.96e-9
  meas tran qk find v(q) at=$&tk
  let want = 1 - (k % 2)
  let got = qk gt $vhs
  if got ne want
    let errs = errs + 1
  end
  let k = k + 1
end
echo t_cq_2mv_ps = $&t_cq_2mv_ps
echo errors_small = $&errs
* ---- 3: switching thresholds by bisection ----
setplot const
destroy all
alterparam vin = 0
alterparam tper = 4n
alterparam thi = 1.97n
compose mags values 0 1 31 31
compose sgns values 0 0 0 1
let vth = vector(4)
let k = 0
while k lt 4
  let c = mags[k]
  let neg = sgns[k]
  let b0 = c % 2
  let c = floor(c/2)
  let b1 = c % 2
  let c = floor(c/2)
  let b2 = c % 2
  let c = floor(c/2)
  let b3 = c % 2
  let c = floor(c/2)
  let b4 = c % 2
  alterparam c5 = $&neg
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  let lo = -0.15
  let hi = 0.15
  let it = 0
  while it lt 16
    let mid = (lo + hi)/2
    alterparam vdc = $&mid
    reset
    tran 4p 6.4n
    let qf = v(q)[length(v(q))-1]
    set qfs = "$&qf"
    setplot const
    destroy all
    if $qfs gt $vhs
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let vth[k] = (lo + hi)/2*1000
  let k = k + 1
end
let offset0_mv = vth[0]
let trim_step1_mv = vth[1] - vth[0]
let trim_range_pos_mv = vth[2]
let trim_range_neg_mv = vth[3]
let trim_lsb_mv = (vth[2] - vth[3])/62
echo offset0_mv = $&offset0_mv
echo trim_step1_mv = $&trim_step1_mv
echo trim_range_pos_mv = $&trim_range_pos_mv
echo trim_range_neg_mv = $&trim_range_neg_mv
echo trim_lsb_mv = $&trim_lsb_mv
* ---- 4: input capacitance ----
alterparam vdc = 0
alterparam c5 = 0
alterparam c4 = 0
alterparam c3 = 0
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
alterparam ckdc = 0
reset
ac lin 1 1e9 1e9
let cpre = -imag(i(vp))/(2*pi*1e9)*1e15
set cpres = "$&cpre"
setplot const
destroy all
alterparam ckdc = 1
reset
ac lin 1 1e9 1e9
let cev = -imag(i(vp))/(2*pi*1e9)*1e15
set cevs = "$&cev"
setplot const
destroy all
let cin_pre_ff = $cpres
let cin_eval_ff = $cevs
let cin_ff = cin_pre_ff
if cin_eval_ff gt cin_ff
  let cin_ff = cin_eval_ff
end
echo cin_pre_ff = $&cin_pre_ff
echo cin_eval_ff = $&cin_eval_ff
echo cin_ff = $&cin_ff
.endc
.end
