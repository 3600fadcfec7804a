txdrv_dc: the driver's currents, P/N imbalance over the receiver's pad range and output impedance, pad held
* One instance of the cell with its pad held by Vt (the measuring instrument): 0.31 V, the pad voltage
* rx_front sets at typ (benches/txdrv_rx.sp, typ), for the currents in the three states and |Z| at
* 1 GHz; a pad sweep over 0.23 .. 0.40 V for the imbalance (rx_front sets 0.237 .. 0.384 V over -40 to
* 125 C, 1.14 to 1.26 V, the three processes and both data states, benches/txdrv_rx.sp; driver and
* receiver sit on different dies, so any driver condition meets any of those pad voltages).
* The bench feeds supplies, data and the idle code only; din and idle are DC levels.
* Figures: i_pos_ua / i_neg_ua: current into pad for din = 1 / 0 at 0.31 V; imbalance_pct:
* ||i_pos| - |i_neg|| over their mean at 0.31 V; imb_range_pct: the largest imbalance over the pad
* sweep; i_var_pct: largest (max - min) / |I(0.31 V)| of either current over the sweep; i_idle_ua:
* idle = 1; zout_kohm: smallest |Z| at 1 GHz over the three states (pad capacitance not included:
* the driver's own).
Vdd vdd 0 {vdd}
Vdin din 0 0
Vidle idle 0 0
Vt pad 0 dc 0.31 ac 1
X1 din idle pad vdd 0 txdrv
.control
* Figures are kept in set variables: a vector made in one analysis is not visible after the next.
op
let vsup = v(vdd)
set s_vsup = $&vsup
let ineg = i(Vt)*1e6
set s_ineg = $&ineg
dc Vt 0.23 0.40 0.01
let in0 = i(Vt)*1e6
ac lin 1 1e9 1e9
let z = 1/mag(i(Vt))
set s_z0 = $&z
alter Vdin dc = $s_vsup
op
let ipos = i(Vt)*1e6
set s_ipos = $&ipos
dc Vt 0.23 0.40 0.01
let in1 = i(Vt)*1e6
let imbr = abs(abs(in1) - abs(dc1.in0))/((abs(in1) + abs(dc1.in0))/2)*100
let imb_range = vecmax(imbr)
set s_imbr = $&imb_range
let v0 = (vecmax(dc1.in0) - vecmin(dc1.in0))/abs($s_ineg)*100
let v1 = (vecmax(in1) - vecmin(in1))/abs($s_ipos)*100
let ivar = v0
if v1 > v0
  let ivar = v1
end
set s_ivar = $&ivar
ac lin 1 1e9 1e9
let z = 1/mag(i(Vt))
set s_z1 = $&z
alter Vidle dc = $s_vsup
op
let iidle = i(Vt)*1e6
set s_iidle = $&iidle
ac lin 1 1e9 1e9
let z = 1/mag(i(Vt))
set s_z2 = $&z
let imbalance_pct = abs(abs($s_ipos) - abs($s_ineg))/((abs($s_ipos) + abs($s_ineg))/2)*100
let zmin = $s_z0
if $s_z1 < zmin
  let zmin = $s_z1
end
if $s_z2 < zmin
  let zmin = $s_z2
end
let zout_kohm = zmin/1000
echo "i_pos_ua = $s_ipos"
echo "i_neg_ua = $s_ineg"
echo "imbalance_pct = $&imbalance_pct"
echo "imb_range_pct = $s_imbr"
echo "i_var_pct = $s_ivar"
echo "i_idle_ua = $s_iidle"
echo "zout_kohm = $&zout_kohm"
.endc
.end
