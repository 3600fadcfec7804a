ser8 block bench: bit order, clock-to-out, clock-lane duty, divider reset phase (DR-3), power
* Three instances on one ideal 1 GHz ck1g (30 ps edges, 50 % duty, rising edges at 0, 1, 2 ... ns).
*  XA: data words, rstn released 50 ps after the ck1g rising edge at 3 ns; ck250 then rises at about
*      5.3 ns + 4k ns, and XA's d0..d7 change at 6.5 ns + 4k ns (about 1.0 to 1.3 ns after each ck250
*      rising edge: late in the contract window of 0 to 1.5 ns). Checked bit by bit.
*  XB: the same words changing 0.95 ns earlier (early in the window), started from another counter
*      state (.ic) and another rstn history (running free, then reset from 1.05 ns), released with XA.
*      DR-3: its ck250 and dout must equal XA's.
*  XC: the clock-lane pattern d = 1,0,1,0,1,0,1,0 (d0 = 1): dout is a 1 GHz square wave; its duty error.
* Word k (on the lines from 6.5 ns + 4k ns) is captured in the ck1g cycle from 7.5 ns + 4k ns; its bit j
* leaves on the ck1g falling edge at 8.5 ns + 4k ns + 0.5j ns.
* Word k on line dj is 1 when k >= o_j and (k - o_j) mod m_j < w_j, with (m, w, o) per line:
*  d0 (2,1,0) d1 (3,1,1) d2 (5,2,0) d3 (7,3,2) d4 (4,3,1) d5 (6,1,3) d6 (3,2,0) d7 (8,4,3);
*  words 0..7 are 10100010 01101010 10011000 00011111 11010011 00101001 10101011 01001010 (d0 first).
* Loads: dout 37 fF (txdrv din 35 fF + 2 fF wire), ck250 10 fF.
* Figures: bits, errors (XA's dout sampled mid-bit against the words), t_cq_ps (ck1g edge 50 % to dout
* 50 %, mean over XA's data edges), rise_ps / fall_ps (dout 20-80 %, mean), duty_err_ps (XC's high time
* minus 500 ps, mean over 16 periods), ck250_skew_ps (largest |XA - XB| over ck250 edges 1, 3 and 5
* after release), dr3_dout_mismatch (bits where XB's dout differs from XA's), d_late_ps / d_early_ps
* (XA's / XB's data change after the first ck250 rising edge), lat_ps (the ck250 rising edge after which
* word 0 is put on d0..d7, to the start of its d0 on dout), power_uw (XA's supply over 32 ns of data,
* 11.5 .. 43.5 ns).
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vck ck1g 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
Vra rstna 0 pwl(0 0 3.05n 0 3.08n {vdd})
Vrb rstnb 0 pwl(0 {vdd} 1.05n {vdd} 1.08n 0 3.05n 0 3.08n {vdd})
Vd0a d0a 0 pulse(0 {vdd} 6.5n 50p 50p 3.95n 8n)
Vd1a d1a 0 pulse(0 {vdd} 10.5n 50p 50p 3.95n 12n)
Vd2a d2a 0 pulse(0 {vdd} 6.5n 50p 50p 7.95n 20n)
Vd3a d3a 0 pulse(0 {vdd} 14.5n 50p 50p 11.95n 28n)
Vd4a d4a 0 pulse(0 {vdd} 10.5n 50p 50p 11.95n 16n)
Vd5a d5a 0 pulse(0 {vdd} 18.5n 50p 50p 3.95n 24n)
Vd6a d6a 0 pulse(0 {vdd} 6.5n 50p 50p 7.95n 12n)
Vd7a d7a 0 pulse(0 {vdd} 18.5n 50p 50p 15.95n 32n)
Vd0b d0b 0 pulse(0 {vdd} 5.55n 50p 50p 3.95n 8n)
Vd1b d1b 0 pulse(0 {vdd} 9.55n 50p 50p 3.95n 12n)
Vd2b d2b 0 pulse(0 {vdd} 5.55n 50p 50p 7.95n 20n)
Vd3b d3b 0 pulse(0 {vdd} 13.55n 50p 50p 11.95n 28n)
Vd4b d4b 0 pulse(0 {vdd} 9.55n 50p 50p 11.95n 16n)
Vd5b d5b 0 pulse(0 {vdd} 17.55n 50p 50p 3.95n 24n)
Vd6b d6b 0 pulse(0 {vdd} 5.55n 50p 50p 7.95n 12n)
Vd7b d7b 0 pulse(0 {vdd} 17.55n 50p 50p 15.95n 32n)
XA d0a d1a d2a d3a d4a d5a d6a d7a ck1g rstna douta ck250a vdda 0 ser8
XB d0b d1b d2b d3b d4b d5b d6b d7b ck1g rstnb doutb ck250b vddb 0 ser8
XC vdd 0 vdd 0 vdd 0 vdd 0 ck1g rstna doutc ck250c vddc 0 ser8
Cla douta 0 37f
Clb doutb 0 37f
Clc doutc 0 37f
Cka ck250a 0 10f
Ckb ck250b 0 10f
Ckc ck250c 0 10f
* XB starts in counter state a = b = 1 (masters ma = 1, mb = 0); XA starts in reset
.ic v(xb.a)=1.1 v(xb.b)=1.1 v(xb.ma)=1.1 v(xb.mb)=0
.control
* Start from the initial conditions, not from an operating point: the C2MOS latches have no keepers,
* so their nodes have no DC path with the clock stopped, and ngspice reached the operating point only
* by source stepping, at a large share of the run's cost. The cell rewrites every node within 4 ns.
tran 10p 45n uic
let vh = vecmax(v(vdd))/2
meas tran tra1 when v(ck250a)=vh rise=1 from=3.1n
meas tran trb1 when v(ck250b)=vh rise=1 from=3.1n
meas tran tra3 when v(ck250a)=vh rise=3 from=3.1n
meas tran trb3 when v(ck250b)=vh rise=3 from=3.1n
meas tran tfa5 when v(ck250a)=vh fall=5 from=3.1n
meas tran tfb5 when v(ck250b)=vh fall=5 from=3.1n
meas tran isup avg i(Vdda) from=11.5n to=43.5n
let sk1 = abs(tra1 - trb1)
let sk3 = abs(tra3 - trb3)
let sk5 = abs(tfa5 - tfb5)
let skm = sk1
if sk3 > skm
  let skm = sk3
end
if sk5 > skm
  let skm = sk5
end
let ck250_skew_ps = skm*1e12
let d_late_ps = (6.525n - tra1)*1e12
let d_early_ps = (5.575n - tra1)*1e12
let power_uw = -isup*2*vh*1e6
* ---- crossings on a uniform 10 ps grid, interpolated between samples
linearize v(douta) v(doutb) v(doutc)
* the linearized plot is the current one now; scalars from the transient are named tran1.*
let vh = tran1.vh
let dt = 10p
let tt = time
let np = length(tt)
let t0 = tt[0,np-2]
let va = v(douta)
let vb = v(doutb)
let vc = v(doutc)
let a0 = va[0,np-2]
let a1 = va[1,np-1]
let c0 = vc[0,np-2]
let c1 = vc[1,np-1]
let txa = t0 + (vh - a0)/(a1 - a0 + 1e-12)*dt
let txc = t0 + (vh - c0)/(c1 - c0 + 1e-12)*dt
let wina = (t0 ge 11.5n)*(t0 lt 43.5n)
let upa = (a0 lt vh)*(a1 ge vh)*wina
let dna = (a0 ge vh)*(a1 lt vh)*wina
let edg = 0.015n + 0.5n*floor((txa - 0.015n)/0.5n)
let t_cq_ps = mean((upa + dna)*(txa - edg))/mean(upa + dna)*1e12
* 20-80 % edges: per edge, the 80 % crossing minus the 20 % crossing
let vlo = 0.4*vh
let vhi = 1.6*vh
let tlo = t0 + (vlo - a0)/(a1 - a0 + 1e-12)*dt
let thi = t0 + (vhi - a0)/(a1 - a0 + 1e-12)*dt
let rlo = (a0 lt vlo)*(a1 ge vlo)*wina
let rhi = (a0 lt vhi)*(a1 ge vhi)*wina
let flo = (a0 ge vlo)*(a1 lt vlo)*wina
let fhi = (a0 ge vhi)*(a1 lt vhi)*wina
let rise_ps = (mean(rhi*thi) - mean(rlo*tlo))/mean(rhi)*1e12
let fall_ps = (mean(flo*tlo) - mean(fhi*thi))/mean(fhi)*1e12
* clock-lane duty: XC's dout is low at 20.4 ns and 36.4 ns; high time summed over 16 periods
let winc = (t0 ge 20.4n)*(t0 lt 36.4n)
let upc = (c0 lt vh)*(c1 ge vh)*winc
let dnc = (c0 ge vh)*(c1 lt vh)*winc
let nup = mean(upc)*length(upc)
let thigh = mean((dnc - upc)*txc)*length(txc)
let duty_err_ps = (thigh/nup - 0.5n)*1e12
* ---- bit check: word k, bit j leaves on the ck1g falling edge at 8.5 ns + 4k ns + 0.5j ns
compose mm values 2 3 5 7 4 6 3 8
compose ww values 1 1 2 3 3 1 2 4
compose oo values 0 1 0 2 1 3 0 3
let tcq = t_cq_ps*1e-12
let errors = 0
let mism = 0
let nb = 0
while nb < 64
  let kw = floor(nb/8)
  let jb = nb - 8*kw
  let mj = mm[$&jb]
  let wj = ww[$&jb]
  let oj = oo[$&jb]
  let rel = kw - oj
  let ex = (kw ge oj)*((rel - mj*floor(rel/mj)) lt wj)
  let ts = 8.515n + nb*0.5n + tcq + 0.25n
  let ix = floor((ts - tt[0])/dt + 0.5)
  let ga = va[$&ix] gt vh
  let gb = vb[$&ix] gt vh
  let errors = errors + abs(ga - ex)
  let mism = mism + abs(ga - gb)
  let nb = nb + 1
end
let bits = nb
let dr3_dout_mismatch = mism
let lat_ps = (8.515n + tcq - tran1.tra1)*1e12
echo "bits = $&bits"
echo "errors = $&errors"
echo "t_cq_ps = $&t_cq_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_err_ps = $&duty_err_ps"
let ck250_skew_ps = tran1.ck250_skew_ps
echo "ck250_skew_ps = $&ck250_skew_ps"
echo "dr3_dout_mismatch = $&dr3_dout_mismatch"
let d_late_ps = tran1.d_late_ps
echo "d_late_ps = $&d_late_ps"
let d_early_ps = tran1.d_early_ps
echo "d_early_ps = $&d_early_ps"
echo "lat_ps = $&lat_ps"
let power_uw = tran1.power_uw
echo "power_uw = $&power_uw"
.endc
.end
