txdrv_pwrup: start-up from a supply ramped from 0 V in 1 ns; time to 90 % of the output current
* Two instances on one supply, ramped from 0 V to {vdd} in 1 ns: Xp with din = 1 (tied to its supply)
* sources into pad, Xn with din = 0 sinks from pad; idle = 0. Each pad is held at 0.31 V by a voltage
* source (the measuring instrument; the pad voltage rx_front sets at typ), present from t = 0 as if
* the receiver were already up. The run lasts 80 ns.
* Then an operating point with the supply held at the ramp's end value: the reference currents.
* Figures: t90_ns: the later of the two instants after which each current stays within 10 % of its
* operating-point value; t99_ns: the same within 1 %; end_err_pct: the larger difference between a
* current at 78..80 ns (mean) and its operating-point value, in % (the start-up ends in the right
* state); i_pos_ua / i_neg_ua: the operating-point currents.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vp1 p1 0 0.31
Vp0 p0 0 0.31
Xp vdd 0 p1 vdd 0 txdrv
Xn 0 0 p0 vdd 0 txdrv
.control
* Run the start-up
* Steps follow the truncation error (trtol 1, up to 1 ns); the settling instants are interpolated.
option trtol=1
tran 0.1n 80n 0 1n
let vd = v(vdd)[length(v(vdd))-1]
set s_vd = $&vd

* Find the operating point at the full supply
alter @Vdd[pwl] = [ 0 $s_vd 1e-9 $s_vd ]
op
let ip = i(Vp1)*1e6
let in = i(Vp0)*1e6
set s_ip = $&ip
set s_in = $&in

* Measure the settling against it
setplot tran1
let ep = abs(i(Vp1)*1e6 - $s_ip)/abs($s_ip)
let en = abs(i(Vp0)*1e6 - $s_in)/abs($s_in)
* last instant at which each current is more than 10 % (1 %) away from its operating-point value;
* the run's end (80 ns) if it is still that far at the end
let nt = length(time)
let tend = time[nt-1]
meas tran tp90 when ep=0.1 cross=last
meas tran tn90 when en=0.1 cross=last
meas tran tp99 when ep=0.01 cross=last
meas tran tn99 when en=0.01 cross=last
if ep[nt-1] > 0.1
  let tp90 = tend
end
if en[nt-1] > 0.1
  let tn90 = tend
end
if ep[nt-1] > 0.01
  let tp99 = tend
end
if en[nt-1] > 0.01
  let tn99 = tend
end
meas tran ipend avg i(Vp1) from=78n to=80n
meas tran inend avg i(Vp0) from=78n to=80n
let t90_ns = tp90*1e9
if tn90 > tp90
  let t90_ns = tn90*1e9
end
let t99_ns = tp99*1e9
if tn99 > tp99
  let t99_ns = tn99*1e9
end
let erp = abs(ipend*1e6 - $s_ip)/abs($s_ip)*100
let ern = abs(inend*1e6 - $s_in)/abs($s_in)*100
let end_err_pct = erp
if ern > erp
  let end_err_pct = ern
end
echo "t90_ns = $&t90_ns"
echo "t99_ns = $&t99_ns"
echo "end_err_pct = $&end_err_pct"
echo "i_pos_ua = $s_ip"
echo "i_neg_ua = $s_in"
.endc
.end
