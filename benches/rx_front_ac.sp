rx_front_ac: RGC receiver front end, input impedance, transimpedance, bandwidth, DR-15 stack, noise, supply and ground rejection
* Two instances of rx_front, each on its own supply source so that power is read per instance:
*   Xdut  - pad driven by the AC test current alone, no capacitor on pad: the cell's own input
*           impedance (the specification's "RGC input impedance at 1 GHz, pad excluded");
*   Xbw   - 150 fF of pad plus ESD on pad (the lane's figure): bandwidth, peaking and noise.
* out and ref of both carry 25 fF each (estimate: two StrongARM input gates of about 7 fF and
* 50 um of wire at 0.2 fF/um).
* Two more, each at the far end of the 3 mm data channel (lane/chan3mm.sp, victim between two
* aggressors, pad_esd at each end, a txdrv in its idle state at each near end, the aggressors'
* far ends in rx_fronts on the same supply as the victim's), for supply and ground rejection:
*   Xpv   - its supply source carries the AC test signal (1 V): out - ref per volt of vdd;
*   Xpg   - its ground (and its supply with it) moves against the bench ground, which holds the
*           pad capacitors, the line and the drivers: out - ref per volt of ground bounce.
* Figures: zin_ohm |Zin| at 1 GHz (Xdut); zt_ohm |out - ref| / I(pad) at 1 MHz; bw_ghz the -3 dB
* frequency of Z_T and peaking_db its largest rise over the 1 MHz value (Xbw); the DR-15 stack at
* zero input: i2r2_v = vdd - V(G1) (the drop on R2), gm2r2 = -dV(G1)/dV(pad) (the booster's
* gain, from a +-10 uA step), m1_margin_v = V(M1 drain) - (V(G1) - V_T1), the least of -0.25, 0
* and +0.25 mA of pad current (M1's drain is d1: the cell has no cascode); vpad_v, vout_cm_v,
* vref_cm_v, offset_mv (out - ref, nominal devices, zero input); swing_pos_mv and swing_neg_mv:
* out - ref at +0.2 and -0.2 mA into pad (DC; the first is negative: out falls for current into
* pad); power_mw of Xdut from its supply; noise_out_uv: rms of out - ref from .noise over 1 MHz
* to 4 GHz, and noise_in_pa_rthz: the input-referred current density at 1 GHz (Xbw, with the pad
* capacitor); psr_vdd_100m, psr_vdd_500m, psr_vdd_1g: |out - ref| per volt of vdd (Xpv) at 100
* MHz, 500 MHz and 1 GHz; psr_gnd_100m, psr_gnd_500m, psr_gnd_1g: the same per volt of ground
* bounce (Xpg).
* M1's threshold for the DR-15 drain margin comes from XT1, a copy of one M1 unit (the cell's
* main M1 is four of them) that is not connected to the cell: its source, drain and gate are set
* to M1's operating point (bulk at ground, as in the cell) and V_T1 is the model's threshold (vth)
* there (the margin row's definition). All pad currents are one DC sweep, so that the channel
* instances cost one operating point.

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

.include $ROOT/lane/chan3mm.sp
Vtx vtx 0 {vdd}
* supply rejection: the cell's supply carries the test signal
Vdv vddv 0 dc {vdd} ac 1
Xpv padv outv refv vddv 0 rx_front
Clov outv 0 25f
Clrv refv 0 25f
Xa1v pa1v oa1v ra1v vddv 0 rx_front
Xa2v pa2v oa2v ra2v vddv 0 rx_front
Xchv ta1v tvv ta2v pa1v padv pa2v 0 chan3mm_data
Xe1v ta1v 0 pad_esd
Xe2v tvv 0 pad_esd
Xe3v ta2v 0 pad_esd
Xe4v pa1v 0 pad_esd
Xe5v padv 0 pad_esd
Xe6v pa2v 0 pad_esd
Xt1v 0 vtx ta1v vtx 0 txdrv
Xt2v 0 vtx tvv vtx 0 txdrv
Xt3v 0 vtx ta2v vtx 0 txdrv
* ground rejection: the cell's ground and supply move together against the bench ground
Vgb gb 0 dc 0 ac 1
Vdg vddg gb dc {vdd}
Xpg padg outg refg vddg gb rx_front
Clog outg 0 25f
Clrg refg 0 25f
Xa1g pa1g oa1g ra1g vddg gb rx_front
Xa2g pa2g oa2g ra2g vddg gb rx_front
Xchg ta1g tvg ta2g pa1g padg pa2g 0 chan3mm_data
Xe1g ta1g 0 pad_esd
Xe2g tvg 0 pad_esd
Xe3g ta2g 0 pad_esd
Xe4g pa1g 0 pad_esd
Xe5g padg 0 pad_esd
Xe6g pa2g 0 pad_esd
Xt1g 0 vtx ta1g vtx 0 txdrv
Xt2g 0 vtx tvg vtx 0 txdrv
Xt3g 0 vtx ta2g vtx 0 txdrv

* XT1 follows M1's operating point through unity-gain voltage sources (drain d1, gate g1, source pad)
Etd td 0 xdut.d1 0 1
Etg tg 0 xdut.g1 0 1
Ets ts 0 pad 0 1
XT1 td tg ts 0 sg13_lv_nmos w=50u l=0.25u ng=5

.control
* Skip the first direct Newton: the operating point needs gmin stepping (txdrv on a line)
option noopiter
* Figures are kept in string variables (set), since each analysis makes a new plot.
* ---- one DC sweep of pad current, -0.25 .. +0.25 mA in 10 uA steps (index 25 is zero) ----
save all @n.xt1.nsg13_lv_nmos[vth]
dc Iin -0.25m 0.25m 10u
* the operating point at zero input is point 25 of the sweep
let power_mw = -i(vdd)[25] * v(vdd)[25] * 1e3
let offset_mv = (v(out)[25] - v(ref)[25]) * 1e3
let i2r2_v = v(vdd)[25] - v(xdut.g1)[25]
let vpad_v = v(pad)[25]
let vout_cm_v = v(out)[25]
let vref_cm_v = v(ref)[25]
set power_mw = "$&power_mw"
set vpad_v = "$&vpad_v"
set vout_cm_v = "$&vout_cm_v"
set vref_cm_v = "$&vref_cm_v"
set offset_mv = "$&offset_mv"
set i2r2_v = "$&i2r2_v"
* booster gain gm2*R2, read as -dV(G1)/dV(pad) for a +-10 uA step of pad current
let gm2r2 = -(v(xdut.g1)[26] - v(xdut.g1)[24]) / (v(pad)[26] - v(pad)[24])
set gm2r2 = "$&gm2r2"
* M1 drain margin V(d1) - (V(G1) - V_T1) at -0.25, 0 and +0.25 mA (d1 is M1's drain: R1 sits
* straight on it; V_T1 is XT1's model threshold at M1's operating point)
let mgv = v(xdut.d1) - (v(xdut.g1) - @n.xt1.nsg13_lv_nmos[vth])
let mg3 = vector(3)
let mg3[0] = mgv[0]
let mg3[1] = mgv[25]
let mg3[2] = mgv[50]
let mgmin = vecmin(mg3)
set m1_margin_v = "$&mgmin"
let vtv = @n.xt1.nsg13_lv_nmos[vth]
let vt3 = vector(3)
let vt3[0] = vtv[0]
let vt3[1] = vtv[25]
let vt3[2] = vtv[50]
echo "m1 drain margin at -0.25, 0, +0.25 mA: $&mg3 V (V_T1 $&vt3 V)"
* large-signal: out - ref at +-0.2 mA of pad current (DC)
let dv = (v(out) - v(ref)) * 1e3
let sw_p = dv[45]
let sw_n = dv[5]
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
let psv = mag(v(outv) - v(refv))
let psg = mag(v(outg) - v(refg))
meas ac x_psv1 find psv at=1e8
meas ac x_psv5 find psv at=5e8
meas ac x_psv10 find psv at=1e9
meas ac x_psg1 find psg at=1e8
meas ac x_psg5 find psg at=5e8
meas ac x_psg10 find psg at=1e9
set psr_vdd_100m = "$&x_psv1"
set psr_vdd_500m = "$&x_psv5"
set psr_vdd_1g = "$&x_psv10"
set psr_gnd_100m = "$&x_psg1"
set psr_gnd_500m = "$&x_psg5"
set psr_gnd_1g = "$&x_psg10"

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
echo "psr_vdd_100m = $psr_vdd_100m"
echo "psr_vdd_500m = $psr_vdd_500m"
echo "psr_vdd_1g = $psr_vdd_1g"
echo "psr_gnd_100m = $psr_gnd_100m"
echo "psr_gnd_500m = $psr_gnd_500m"
echo "psr_gnd_1g = $psr_gnd_1g"
.endc
.end
