txdrv block bench: currents, imbalance, output impedance, pad-voltage range, settling, power
* Two instances of the cell. X1: pad held at 0.5 V by a voltage source (the measuring instrument), for
* the DC currents, the pad sweep 0.35 .. 0.75 V and |Z| at 1 GHz (AC). X2: pad into 50 Ohm to 0.5 V with
* 150 fF (the pad capacitance), din an isolated rise at 2 ns and fall at 3.5 ns, then 32 bits of PRBS7 at
* 2 Gb/s (5 .. 21 ns) for the supply power: the first 32 output bits of a PRBS7 generator (x^7 + x^6
* + 1, register started at all ones), 00000010 00001100 00101000 11110010. The bench feeds supplies,
* data and the idle code only.
* Figures: i_pos_ua / i_neg_ua: current into pad for din = 1 / 0 at pad = 0.5 V; imbalance_pct:
* ||i_pos| - |i_neg|| over their mean; i_idle_ua: idle = 1; zout_kohm: smallest |Z| at 1 GHz over the
* three states; i_var_pct: largest (max - min) / |I(0.5 V)| of either current for pad 0.35 .. 0.75 V;
* t_settle_ps: din 50 % to the last crossing of 90 % of the current step, worse of rise and fall;
* t_d50_rise_ps / t_d50_fall_ps: din 50 % to the current's zero crossing; power_uw: X2's supply, PRBS.
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vpad pad 0 dc 0.5 ac 1
Vdin din 0 0
Vidle idle 0 0
X1 din idle pad vdd 0 txdrv
Vt vt 0 0.5
Rl pad2 vt 50
Cl pad2 0 150f
Vdn dn 0 pwl(
+ 0n 0 2n 0 2.03n 1 3.5n 1 3.53n 0 8n 0 8.03n 1 8.5n 1 8.53n 0 11n 0 11.03n 1 12n 1 12.03n 0 14n 0
+ 14.03n 1 14.5n 1 14.53n 0 15n 0 15.03n 1 15.5n 1 15.53n 0 17n 0 17.03n 1 19n 1 19.03n 0 20n 0
+ 20.03n 1 20.5n 1 20.53n 0 21.5n 0
+ )
Ed din2 0 dn 0 {vdd}
X2 din2 0 pad2 vdd2 0 txdrv
.control
* Vectors live in the plot of their analysis; later lines name them by plot (op1, dc1, ac1, ...).
* ---- DC (X1; X2 sits at its own operating point): din = 0, din = 1 (at the supply voltage), idle
op
let vsup = v(vdd)
let ineg = i(Vpad)*1e6
dc Vpad 0.35 0.75 0.05
let var = (vecmax(i(Vpad)) - vecmin(i(Vpad)))*1e6/abs(op1.ineg)*100
ac lin 1 1e9 1e9
let z = 1/mag(i(Vpad))
alter Vdin dc = $&op1.vsup
op
let ipos = i(Vpad)*1e6
dc Vpad 0.35 0.75 0.05
let var = (vecmax(i(Vpad)) - vecmin(i(Vpad)))*1e6/abs(op2.ipos)*100
ac lin 1 1e9 1e9
let z = 1/mag(i(Vpad))
alter Vidle dc = $&op1.vsup
op
let iidle = i(Vpad)*1e6
ac lin 1 1e9 1e9
let z = 1/mag(i(Vpad))
alter Vidle dc = 0
* ---- transient: X2 into 50 Ohm + 150 fF
tran 2p 21.5n
let il = (v(pad2) - v(vt))/50
meas tran ilo avg il from=1.5n to=2n
meas tran ihi avg il from=3n to=3.5n
let i90r = ilo + 0.9*(ihi - ilo)
let i90f = ihi - 0.9*(ihi - ilo)
let vhalf = op1.vsup/2
meas tran tdr when v(din2)=vhalf rise=1
meas tran tdf when v(din2)=vhalf fall=1
meas tran t90r when il=i90r rise=last from=2n to=3.4n
meas tran t90f when il=i90f fall=last from=3.5n to=4.9n
meas tran t50r when il=0 rise=last from=2n to=3.4n
meas tran t50f when il=0 fall=last from=3.5n to=4.9n
meas tran isup avg i(Vdd2) from=5n to=21n
let tsr = (t90r - tdr)*1e12
let tsf = (t90f - tdf)*1e12
let t_settle_ps = tsr
if tsf > tsr
  let t_settle_ps = tsf
end
let t_d50_rise_ps = (t50r - tdr)*1e12
let t_d50_fall_ps = (t50f - tdf)*1e12
let power_uw = -isup*op1.vsup*1e6
let i_pos_ua = op2.ipos
let i_neg_ua = op1.ineg
let imbalance_pct = abs(abs(op2.ipos) - abs(op1.ineg))/((abs(op2.ipos) + abs(op1.ineg))/2)*100
let i_idle_ua = op3.iidle
let zmin = ac1.z
if ac2.z < zmin
  let zmin = ac2.z
end
if ac3.z < zmin
  let zmin = ac3.z
end
let zout_kohm = zmin/1000
let i_var_pct = dc1.var
if dc2.var > dc1.var
  let i_var_pct = dc2.var
end
echo "i_pos_ua = $&i_pos_ua"
echo "i_neg_ua = $&i_neg_ua"
echo "imbalance_pct = $&imbalance_pct"
echo "i_idle_ua = $&i_idle_ua"
echo "zout_kohm = $&zout_kohm"
echo "i_var_pct = $&i_var_pct"
echo "t_settle_ps = $&t_settle_ps"
echo "t_d50_rise_ps = $&t_d50_rise_ps"
echo "t_d50_fall_ps = $&t_d50_fall_ps"
echo "power_uw = $&power_uw"
.endc
.end
