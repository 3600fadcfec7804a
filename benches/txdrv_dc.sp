txdrv_dc: the driver's currents, P/N imbalance over the receiver's pad range and output impedance, pad held
* Three instances of the cell, one in each state (din = 1, din = 0, idle), their pads held together
* by Vt (the measuring instrument), each through its own 0 V ammeter: 0.31 V, the pad voltage
* rx_front sets at typ (benches/txdrv_rx.sp, typ), for the currents and |Z| at 1 GHz; a pad sweep
* over 0.23 .. 0.40 V for the imbalance (rx_front sets 0.237 .. 0.384 V over -40 to 125 C, 1.14 to
* 1.26 V, the three processes and both data states, benches/txdrv_rx.sp; driver and receiver sit on
* different dies, so any driver condition meets any of those pad voltages).
* The bench feeds supplies, data and the idle code only; din and idle are DC levels.
* Figures: i_pos_ua / i_neg_ua: current into pad for din = 1 / 0 at 0.31 V; imbalance_pct:
* ||i_pos| - |i_neg|| over their mean at 0.31 V; imb_range_pct: the largest imbalance over the pad
* sweep; i_var_pct: largest (max - min) / |I(0.31 V)| of either current over the sweep; i_idle_ua:
* idle = 1; zout_kohm: smallest |Z| at 1 GHz over the three states (pad capacitance not included:
* the driver's own).
Vdd vdd 0 {vdd}
Vt pad 0 dc 0.31 ac 1
Vm1 pad1 pad 0
Vm0 pad0 pad 0
Vmi padi pad 0
X1 vdd 0 pad1 vdd 0 txdrv
X0 0 0 pad0 vdd 0 txdrv
Xi vdd vdd padi vdd 0 txdrv
.control
* Skip the first direct Newton: the operating points need gmin stepping (txdrv on a line)
option noopiter
* Sweep the pad
* One operating point serves the three states; 0.31 V is point 8 of the sweep.
dc Vt 0.23 0.40 0.01
let in1 = i(Vm1)*1e6
let in0 = i(Vm0)*1e6
let ipos = in1[8]
let ineg = in0[8]
let iidle = i(Vmi)[8]*1e6
let imbr = abs(abs(in1) - abs(in0))/((abs(in1) + abs(in0))/2)*100
let imb_range = vecmax(imbr)
let v0 = (vecmax(in0) - vecmin(in0))/abs(ineg)*100
let v1 = (vecmax(in1) - vecmin(in1))/abs(ipos)*100
let ivar = v0
if v1 > v0
  let ivar = v1
end
let imbalance_pct = abs(abs(ipos) - abs(ineg))/((abs(ipos) + abs(ineg))/2)*100
echo "i_pos_ua = $&ipos"
echo "i_neg_ua = $&ineg"
echo "imbalance_pct = $&imbalance_pct"
echo "imb_range_pct = $&imb_range"
echo "i_var_pct = $&ivar"
echo "i_idle_ua = $&iidle"

* Find the output impedance
ac lin 1 1e9 1e9
let z1 = 1/mag(i(Vm1))
let z0 = 1/mag(i(Vm0))
let zi = 1/mag(i(Vmi))
let zmin = z0
if z1 < zmin
  let zmin = z1
end
if zi < zmin
  let zmin = zi
end
let zout_kohm = zmin/1000
echo "zout_kohm = $&zout_kohm"
.endc
.end
