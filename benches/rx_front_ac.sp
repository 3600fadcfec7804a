rx_front_ac: RGC receiver front end, input impedance, transimpedance, bandwidth, DR-15 stack, noise
* Two instances of rx_front, each on its own supply source so that power is read per instance:
*   Xdut  - pad driven by the AC test current alone, no capacitor on pad: the cell's own input
*           impedance (the specification's "RGC input impedance at 1 GHz, pad excluded");
*   Xbw   - 150 fF of pad plus ESD on pad (the lane's figure): bandwidth, peaking and noise.
* out and ref of both carry 25 fF each (estimate: two StrongARM input gates of about 7 fF and
* 50 um of wire at 0.2 fF/um).
* Figures: zin_ohm |Zin| at 1 GHz (Xdut); zt_ohm |out - ref| / I(pad) at 1 MHz; bw_ghz the -3 dB
* frequency of Z_T and peaking_db its largest rise over the 1 MHz value (Xbw); the DR-15 stack at
* zero input: i2r2_v = vdd - V(G1) (the drop on R2), gm2r2 = -dV(G1)/dV(pad) (the booster's
* gain, from a +-10 uA step), m1_margin_v = V(M1 drain) - (V(G1) - V_T1), the least of -0.25, 0
* and +0.25 mA of pad current; vpad_v, vout_cm_v, vref_cm_v, offset_mv (out - ref, nominal
* devices, zero input); swing_pos_mv and swing_neg_mv: out - ref at +0.2 and -0.2 mA into pad (DC;
* the first is negative: out falls for current into pad); power_mw of Xdut from its supply;
* noise_out_uv: rms of out - ref from .noise over 1 MHz to 4 GHz, and noise_in_pa_rthz: the input-
* referred current density at 1 GHz (Xbw, with the pad capacitor).
* M1's threshold for the DR-15 drain margin comes from XT1, a copy of one M1 unit (the cell's
* main M1 is four of them) that is not connected to the cell: its source, drain and gate are set
* to M1's operating point (bulk at ground, as in the cell) and V_T1 is the model's threshold (vth)
* there. The margin with the constant-current threshold (V_GS at 0.1 uA x W/L = 26.7 uA), some
* 30 to 60 mV lower, is echoed beside it.

Vdd vdd 0 {vdd}
Xdut pad out ref vdd 0 rx_front
Iin 0 pad dc 0 ac 1
Cl1 out 0 25f
Cl2 ref 0 25f

Vdd2 vdd2 0 {vdd}
Xbw pad2 out2 ref2 vdd2 0 rx_front
Iin2 0 pad2 dc 0 ac 1
Cpad2 pad2 0 150f
Cl3 out2 0 25f
Cl4 ref2 0 25f

Vtd td 0 0.6
Vtg tg 0 0.5
Vts ts 0 0.3
XT1 td tg ts 0 sg13_lv_nmos w=48u l=0.18u ng=2

.control
* Figures are kept in string variables (set), since each analysis makes a new plot.
* ---- DC operating point at zero input ----
op
let power_mw = -i(vdd) * v(vdd) * 1e3
let offset_mv = (v(out) - v(ref)) * 1e3
let i2r2_v = v(vdd) - v(xdut.g1)
set power_mw = "$&power_mw"
set vpad_v = "$&v(pad)"
set vout_cm_v = "$&v(out)"
set vref_cm_v = "$&v(ref)"
set offset_mv = "$&offset_mv"
set i2r2_v = "$&i2r2_v"

* ---- booster gain gm2*R2, read as -dV(G1)/dV(pad) for a +-10 uA step of pad current ----
dc Iin -10u 10u 20u
let gm2r2 = -(v(xdut.g1)[1] - v(xdut.g1)[0]) / (v(pad)[1] - v(pad)[0])
set gm2r2 = "$&gm2r2"

* ---- M1 drain margin V(s1) - (V(G1) - V_T1) at -0.25, 0 and +0.25 mA of pad current ----
* (s1 is M1's drain, under the cascode.)
set m1_margin_v = 10
foreach iv -0.25e-3 0 0.25e-3
  alter Iin dc = $iv
  op
  let vt_s = v(pad)
  let vt_d = v(xdut.s1)
  let vt_g = v(xdut.g1)
  set vs1 = "$&vt_s"
  set vd1 = "$&vt_d"
  set vg1 = "$&vt_g"
  alter Vts dc = $vs1
  alter Vtd dc = $vd1
  alter Vtg dc = $vg1
  op
  let vt_m = @n.xt1.nsg13_lv_nmos[vth]
  let margin = $vd1 - ($vg1 - vt_m)
  set mg = "$&margin"
  set vtm = "$&vt_m"
  let vt_lo = $vs1 + 0.1
  let vt_hi = $vs1 + 0.9
  set vlo = "$&vt_lo"
  set vhi = "$&vt_hi"
  dc Vtg $vlo $vhi 1m
  meas dc x_vgcc when i(vtd)=-26.7e-6 fall=1
  let vt_cc = x_vgcc - $vs1
  let margin_cc = $vd1 - ($vg1 - vt_cc)
  set mgcc = "$&margin_cc"
  echo "m1 at pad current $iv A: V_T1 (model) $vtm V, margin $mg V; margin with constant-current V_T1 $mgcc V"
  if $mg < $m1_margin_v
    set m1_margin_v = "$mg"
  end
end
alter Iin dc = 0

* ---- large-signal: out - ref at +-0.2 mA of pad current (DC) ----
dc Iin -0.2m 0.2m 0.2m
let dv = (v(out) - v(ref)) * 1e3
let sw_p = dv[2]
let sw_n = dv[0]
set swing_pos_mv = "$&sw_p"
set swing_neg_mv = "$&sw_n"

* ---- small-signal AC ----
ac dec 50 1e6 2e10
let zin = mag(v(pad))
let zt = mag(v(out) - v(ref))
let zt2 = mag(v(out2) - v(ref2))
meas ac x_zin find zin at=1e9
meas ac x_zt find zt at=1e6
meas ac x_zt2lf find zt2 at=1e6
let zt2_db = db(zt2 / x_zt2lf)
meas ac x_pk max zt2_db
meas ac x_bw when zt2_db=-3 fall=1
let bw_ghz = x_bw / 1e9
set zin_ohm = "$&x_zin"
set zt_ohm = "$&x_zt"
set bw_ghz = "$&bw_ghz"
set peaking_db = "$&x_pk"

* ---- noise of out2 - ref2 (the instance with the pad capacitor), 1 MHz to 4 GHz ----
noise v(out2, ref2) Iin2 dec 50 1e6 4e9
let n_out = onoise_total * 1e6
set noise_out_uv = "$&n_out"
setplot previous
let nf = length(frequency)
let j = 0
let n_in_pa = 0
while j < nf
  if frequency[j] >= 0.999e9
    let n_in_pa = inoise_spectrum[j] * 1e12
    break
  end
  let j = j + 1
end
set noise_in_pa_rthz = "$&n_in_pa"

* ---- figures ----
echo "zin_ohm = $zin_ohm"
echo "zt_ohm = $zt_ohm"
echo "bw_ghz = $bw_ghz"
echo "peaking_db = $peaking_db"
echo "i2r2_v = $i2r2_v"
echo "gm2r2 = $gm2r2"
echo "m1_margin_v = $m1_margin_v"
echo "vpad_v = $vpad_v"
echo "vout_cm_v = $vout_cm_v"
echo "vref_cm_v = $vref_cm_v"
echo "offset_mv = $offset_mv"
echo "swing_pos_mv = $swing_pos_mv"
echo "swing_neg_mv = $swing_neg_mv"
echo "power_mw = $power_mw"
echo "noise_out_uv = $noise_out_uv"
echo "noise_in_pa_rthz = $noise_in_pa_rthz"
.endc
.end
