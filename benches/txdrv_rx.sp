txdrv_rx: the driver into the receiver it drives, through the 3 mm channel: currents and imbalance at the pad voltage rx_front sets
* The victim driver Xd drives the middle line of the 3 mm data channel (lane/chan3mm.sp, chan3mm_data)
* with the 150 fF pad plus ESD (pad_esd) at each end, into an rx_front at the far end: the real load
* and the real pad voltage, which rx_front sets (0.28 .. 0.45 V over -40 to 125 C, 1.14 to 1.26 V and
* the three processes). Both aggressor lines carry a driver in idle at the near end and an rx_front
* at the far end, as in the lane. One supply for all (driver and receiver at the same condition; the
* block bench benches/txdrv.sp sweeps the pad over the whole range for mixed conditions).
* Vam (0 V) between the driver and the near-end pad reads the driver's current.
* Figures (DC): vpad_v: the victim's far-end pad with its driver in idle; i_pos_ua / i_neg_ua: driver
* current into the line for din = 1 / 0; imbalance_pct: ||i_pos| - |i_neg|| over their mean (the
* architecture's P/N imbalance, <= 2 %); i_idle_ua: idle = 1; vpad_pos_v / vpad_neg_v: the far-end pad
* in the two data states.
.include $ROOT/lane/chan3mm.sp
Vdd vdd 0 {vdd}
Vdin din 0 0
Vidle idle 0 0
Vhi hi 0 {vdd}
Xd din idle pd vdd 0 txdrv
Vam pd pv 0
Xa1 0 hi pa1 vdd 0 txdrv
Xa2 0 hi pa2 vdd 0 txdrv
Xpa1 pa1 0 pad_esd
Xpv pv 0 pad_esd
Xpa2 pa2 0 pad_esd
Xch pa1 pv pa2 fa1 fv fa2 0 chan3mm_data
Xfa1 fa1 0 pad_esd
Xfv fv 0 pad_esd
Xfa2 fa2 0 pad_esd
Xr1 fa1 o1 r1 vdd 0 rx_front
Xrv fv ov rv vdd 0 rx_front
Xr2 fa2 o2 r2 vdd 0 rx_front
.control
* Skip the first direct Newton: the operating points need gmin stepping (txdrv on a line)
option noopiter
op
let vsup = v(vdd)
set s_vsup = $&vsup
let ineg = i(Vam)*1e6
set s_ineg = $&ineg
let vpn = v(fv)
set s_vpn = $&vpn
alter Vdin dc = $s_vsup
op
let ipos = i(Vam)*1e6
set s_ipos = $&ipos
let vpp = v(fv)
set s_vpp = $&vpp
alter Vidle dc = $s_vsup
op
let iidle = i(Vam)*1e6
set s_iidle = $&iidle
let vpi = v(fv)
set s_vpi = $&vpi
let imbalance_pct = abs(abs($s_ipos) - abs($s_ineg))/((abs($s_ipos) + abs($s_ineg))/2)*100
echo "vpad_v = $s_vpi"
echo "vpad_pos_v = $s_vpp"
echo "vpad_neg_v = $s_vpn"
echo "i_pos_ua = $s_ipos"
echo "i_neg_ua = $s_ineg"
echo "imbalance_pct = $&imbalance_pct"
echo "i_idle_ua = $s_iidle"
.endc
.end
