* des2to8 bench: retiming over the cke-to-cko spacings that training can produce (DR-10), divider reset (DR-3)
*
* Three des2to8 instances share de and cke; their cko lags cke by 250, 500 and 750 ps (the whole
* range training can leave). de and do come from a PRBS7 (x^7 + x^6 + 1) generator, two bits a cke
* cycle, shaped like slicer outputs: full swing, 40 ps edges, changing 200 ps after their own clock's
* rising edge (de after cke, do after that instance's cko). The bench reads q0..q7 at every ck250
* rising edge from the second word on, joins the words into one stream (q0 first) and checks it
* against the PRBS7 recurrence c(n) = c(n-6) xor c(n-7): a word slip, a wrong bit order or a
* mis-paired even/odd bit breaks it; a stream with fewer than a quarter ones (stuck) counts all its
* bits as errors. It also reads q0..q7 1.5 ns before and 1.5 ns after each ck250 rising edge
* (unstable: any change between those and the edge). rstn releases the divider at 10.3 ns, mid cke cycle.
* Prints: errors (all three instances), words (a instance), window_ok (1 if all three pass with
* >= 20 words each), unstable, power_uw (the 500 ps instance, its own supply, PRBS7 data, 1 GHz),
* ck250_first_ns (first ck250 rising edge after the reset: the cke edge at 11 ns plus clock-to-q).
.param tcq=200p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vda vdda 0 {vdd}
Vdb vddb 0 {vdd}
Vdc vddc 0 {vdd}
* clocks: cke rises at 1 ns + k ns; cko lags it by 250, 500 and 750 ps
Vcke cke 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Vcka ckoa 0 pulse(0 {vdd} 1.25n 40p 40p 460p 1n)
Vckb ckob 0 pulse(0 {vdd} 1.5n 40p 40p 460p 1n)
Vckc ckoc 0 pulse(0 {vdd} 1.75n 40p 40p 460p 1n)
Vrst rstn 0 pwl(0 0 10.3n 0 10.34n {vdd})
* PRBS7, two bits a cke cycle: r1..r7 hold the last seven bits, r1 the newest
Aadc [cke ckoa ckob ckoc] [dcke dckoa dckob dckoc] adcm
.model adcm adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model xorm d_xor(rise_delay=1p fall_delay=1p)
.model ff0 d_dff(clk_delay={tcq} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model ff1 d_dff(clk_delay={tcq} set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
Ax1 [r6 r7] nb0 xorm
Ax2 [r5 r6] nb1 xorm
Ar1 nb1 dcke NULL NULL r1 r1n ff1
Ar2 nb0 dcke NULL NULL r2 r2n ff0
Ar3 r1 dcke NULL NULL r3 r3n ff1
Ar4 r2 dcke NULL NULL r4 r4n ff0
Ar5 r3 dcke NULL NULL r5 r5n ff0
Ar6 r4 dcke NULL NULL r6 r6n ff1
Ar7 r5 dcke NULL NULL r7 r7n ff0
* de = the even bit (r2), tcq after cke; do = the odd bit (r1) retaken on each cko, tcq after it
Aoa r1 dckoa NULL NULL doda dodan ff0
Aob r1 dckob NULL NULL dodb dodbn ff0
Aoc r1 dckoc NULL NULL dodc dodcn ff0
Adac [r2 doda dodb dodc] [de doa dob doc] dacm
.model dacm dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
XA de doa cke ckoa rstn qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 cka vdda vss des2to8
XB de dob cke ckob rstn qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ckb vddb vss des2to8
XC de doc cke ckoc rstn qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 ckc vddc vss des2to8
* loads: the RTL's input plus wire, 10 fF a q, 20 fF on ck250 (estimates)
CLa0 qa0 0 10f
CLa1 qa1 0 10f
CLa2 qa2 0 10f
CLa3 qa3 0 10f
CLa4 qa4 0 10f
CLa5 qa5 0 10f
CLa6 qa6 0 10f
CLa7 qa7 0 10f
CLka cka 0 20f
CLb0 qb0 0 10f
CLb1 qb1 0 10f
CLb2 qb2 0 10f
CLb3 qb3 0 10f
CLb4 qb4 0 10f
CLb5 qb5 0 10f
CLb6 qb6 0 10f
CLb7 qb7 0 10f
CLkb ckb 0 20f
CLc0 qc0 0 10f
CLc1 qc1 0 10f
CLc2 qc2 0 10f
CLc3 qc3 0 10f
CLc4 qc4 0 10f
CLc5 qc5 0 10f
CLc6 qc6 0 10f
CLc7 qc7 0 10f
CLkc ckc 0 20f
.control
save vdd cke de doa cka ckb ckc qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 i(vda) i(vdb) i(vdc)
* Checked at 3e-3 relative tolerance and steps up to 100 ps: the figures are bits read, their
* stability 1.5 ns either side of the word clock, and a mean power.
option reltol=3e-3
tran 5p 100n 0 100p
let vddv = v(vdd)[0]
let vh = vddv/2
set vhs = "$&vh"
meas tran pa avg i(vda) from=20n to=100n
meas tran pb avg i(vdb) from=20n to=100n
meas tran pc avg i(vdc) from=20n to=100n
meas tran t0a when v(cka)=$vhs rise=1 from=10.3n
meas tran t0b when v(ckb)=$vhs rise=1 from=10.3n
meas tran t0c when v(ckc)=$vhs rise=1 from=10.3n
let power_uw = -pb*vddv*1e6
let t0n = t0a*1e9
set t0as = "$&t0a"
set t0bs = "$&t0b"
set t0cs = "$&t0c"
set pws = "$&power_uw"
echo ck250_first_ns = $&t0n
linearize cka qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7
let dt = 5e-12
let t0a = $t0as
let t0b = $t0bs
let t0c = $t0cs
let power_uw = $pws
let nw = floor((100e-9 - 2e-9 - t0a)/4e-9)
let ok = 1
let errors = 0
let unstable = 0
foreach inst a b c
  let err = 0
  let uns = 0
  let ones = 0
  let nb = 0
  let hist = vector(7)
  let w = 1
  while w lt nw
    let t = t0$inst + w*4e-9
    let ix = floor(t/dt + 0.5)
    let ixe = floor((t - 1.5e-9)/dt + 0.5)
    let ixl = floor((t + 1.5e-9)/dt + 0.5)
    foreach j 0 1 2 3 4 5 6 7
      let vv = v(q$inst$j)
      let c = vv[ix] gt $vhs
      let ce = vv[ixe] gt $vhs
      let cl = vv[ixl] gt $vhs
      if ce ne c
        let uns = uns + 1
      end
      if cl ne c
        let uns = uns + 1
      end
      if nb ge 7
        let ex = (hist[5] + hist[6]) % 2
        if ex ne c
          let err = err + 1
        end
      end
      let hist[6] = hist[5]
      let hist[5] = hist[4]
      let hist[4] = hist[3]
      let hist[3] = hist[2]
      let hist[2] = hist[1]
      let hist[1] = hist[0]
      let hist[0] = c
      let ones = ones + c
      let nb = nb + 1
    end
    let w = w + 1
  end
  if ones lt 0.25*nb
    let err = err + nb
  end
  if err gt 0
    let ok = 0
  end
  let errors = errors + err
  let unstable = unstable + uns
  let nwc = nw - 1
  echo inst $inst words $&nwc bits $&nb ones $&ones errors $&err unstable $&uns
end
let words = nw - 1
if words lt 20
  let ok = 0
  let errors = errors + 1
end
echo errors = $&errors
echo unstable = $&unstable
echo words = $&words
echo window_ok = $&ok
echo power_uw = $&power_uw
.endc
.end
