txdrv block bench: switching into 50 Ohm and the pad capacitance: settling, delay, supply power, PRBS7 pattern
* One instance of the cell, its pad into Rl (50 Ohm) to Vt (0.31 V, the pad voltage rx_front sets at
* typ, benches/txdrv_rx.sp) with 150 fF (the pad capacitance). DC currents, the imbalance over the
* pad range and |Z| are in benches/txdrv_dc.sp.
* Transient: an isolated rise at 2 ns and fall at 3.5 ns, then one period of PRBS7 at
*     2 Gb/s from 5 ns (x^7 + x^6 + 1, register started at all ones, the register's last stage as
*     output: 1111111000000100000110000101...), for settling, the supply power and the current at
*     the end of every bit.
* The bench feeds supplies, data and the idle code only.
* Figures: t_settle_ps: din 50 % to the last crossing of 90 % of the current step, worse of rise and
* fall; t_d50_rise_ps / t_d50_fall_ps: din 50 % to the current's zero crossing; power_uw: the supply
* over the PRBS period; prbs_imb_pct: the imbalance of the mean currents at the end of the bits
* (10 ps before the next bit) over the PRBS period; prbs_spread_ua: the larger of (max - min) over
* the ones and over the zeros there.
Vdd2 vdd2 0 {vdd}
Vidle idle 0 0
Vt vt 0 0.31
Rl pad2 vt 50
Cl pad2 0 150f
Vdn dn 0 pwl(0n 0 2n 0 2.03n 1 3.5n 1 3.53n 0 5n 0 5.03n 1 8.5n 1 8.53n 0 11.5n 0 11.53n 1 12n 1 
+ 12.03n 0 14.5n 0 14.53n 1 15.5n 1 15.53n 0 17.5n 0 17.53n 1 18n 1 18.03n 0 18.5n 0 18.53n 1 19n 1 
+ 19.03n 0 20.5n 0 20.53n 1 22.5n 1 22.53n 0 23.5n 0 23.53n 1 24n 1 24.03n 0 25.5n 0 25.53n 1 26n 1 
+ 26.03n 0 26.5n 0 26.53n 1 27.5n 1 27.53n 0 28.5n 0 28.53n 1 30n 1 30.03n 0 30.5n 0 30.53n 1 31n 1 
+ 31.03n 0 31.5n 0 31.53n 1 32n 1 32.03n 0 33n 0 33.03n 1 35.5n 1 35.53n 0 36n 0 36.03n 1 36.5n 1 
+ 36.53n 0 38.5n 0 38.53n 1 40n 1 40.03n 0 41.5n 0 41.53n 1 42n 1 42.03n 0 43n 0 43.03n 1 43.5n 1 
+ 43.53n 0 44.5n 0 44.53n 1 45.5n 1 45.53n 0 46n 0 46.03n 1 47n 1 47.03n 0 47.5n 0 47.53n 1 48n 1 
+ 48.03n 0 48.5n 0 48.53n 1 49.5n 1 49.53n 0 50n 0 50.03n 1 52n 1 52.03n 0 52.5n 0 52.53n 1 53.5n 1 
+ 53.53n 0 55n 0 55.03n 1 56n 1 56.03n 0 56.5n 0 56.53n 1 57n 1 57.03n 0 58n 0 58.03n 1 58.5n 1 
+ 58.53n 0 59n 0 59.03n 1 60.5n 1 60.53n 0 61n 0 61.03n 1 62.5n 1 62.53n 0 63.5n 0 63.53n 1 64.5n 1 
+ 64.53n 0 65.5n 0 65.53n 1 66n 1 66.03n 0 66.5n 0 66.53n 1 67n 1 67.03n 0 67.5n 0 67.53n 1 68n 1 
+ 68.03n 0 68.5n 0 )
Bd din2 0 v = {vdd}*v(dn)
X2 din2 idle pad2 vdd2 0 txdrv
.control
op
let vsup = v(vdd2)
set s_vsup = $&vsup
tran 2p 69n
let il = (v(pad2) - v(vt))/50
meas tran ilo avg il from=1.5n to=2n
meas tran ihi avg il from=3n to=3.5n
let i90r = ilo + 0.9*(ihi - ilo)
let i90f = ihi - 0.9*(ihi - ilo)
let vhalf = $s_vsup/2
meas tran tdr when v(din2)=vhalf rise=1
meas tran tdf when v(din2)=vhalf fall=1
meas tran t90r when il=i90r rise=last from=2n to=3.4n
meas tran t90f when il=i90f fall=last from=3.5n to=4.9n
meas tran t50r when il=0 rise=last from=2n to=3.4n
meas tran t50f when il=0 fall=last from=3.5n to=4.9n
meas tran isup avg i(Vdd2) from=5n to=68.5n
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let s1 = 0
let s0 = 0
let n1 = 0
let n0 = 0
let max1 = -1
let min1 = 1
let max0 = -1
let min0 = 1
let k = 0
while k < 127
  let tb = 5.49e-9 + k*0.5e-9
  meas tran ib find il at=$&tb
  if bits[k] > 0.5
    let s1 = s1 + ib
    let n1 = n1 + 1
    if ib > max1
      let max1 = ib
    end
    if ib < min1
      let min1 = ib
    end
  else
    let s0 = s0 + ib
    let n0 = n0 + 1
    if ib > max0
      let max0 = ib
    end
    if ib < min0
      let min0 = ib
    end
  end
  let k = k + 1
end
let m1 = s1/n1
let m0 = s0/n0
let prbs_imb_pct = abs(abs(m1) - abs(m0))/((abs(m1) + abs(m0))/2)*100
let sp1 = (max1 - min1)*1e6
let sp0 = (max0 - min0)*1e6
let prbs_spread_ua = sp1
if sp0 > sp1
  let prbs_spread_ua = sp0
end
let tsr = (t90r - tdr)*1e12
let tsf = (t90f - tdf)*1e12
let t_settle_ps = tsr
if tsf > tsr
  let t_settle_ps = tsf
end
let t_d50_rise_ps = (t50r - tdr)*1e12
let t_d50_fall_ps = (t50f - tdf)*1e12
let power_uw = -isup*$s_vsup*1e6
echo "t_settle_ps = $&t_settle_ps"
echo "t_d50_rise_ps = $&t_d50_rise_ps"
echo "t_d50_fall_ps = $&t_d50_fall_ps"
echo "power_uw = $&power_uw"
echo "prbs_imb_pct = $&prbs_imb_pct"
echo "prbs_spread_ua = $&prbs_spread_ua"
.endc
.end
