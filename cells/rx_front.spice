* rx_front -- regulated-cascode (RGC) transimpedance receiver front end of one ashwire lane
*
* Ports:  pad  current-mode input: the line's far end (150 fF of pad plus ESD sit outside the cell)
*         out  signal output of the gain stage
*         ref  replica output: the reference for out (slicer threshold)
*         vdd vss  1.2 V supply and ground
*
* Function: M1 (common gate, source at pad) with the booster M2/R2 holding its gate (RGC) takes the
* line current at low input impedance, Zin = 1/(gm1 (1 + gm2 R2)); R1, straight in M1's drain,
* turns the current into voltage at d1. A replica RGC with no input gives d1r, the level of d1 at
* zero line current, filtered by Cf to vdd. The one gain stage is a resistively loaded differential
* pair M3a/M3b: out follows d1, ref follows d1r, so out - ref = Z_T x I(pad) with the common mode
* (out + ref)/2 fixed by the tail current.
* Own bias: a beta multiplier (constant gm, with start-up) sets the pad sinks; a resistor-fed
* diode sets the pair's tail so that the output common mode stays put over the corners.
*
* Topology and why (the stack, DR-15 and the second review's FL-1/FL-5): vdd = I2 R2 + V_GS1 +
* pad, pad = V_GS2. At ss, 1.14 V, -40 C the thresholds are at their highest, and every device
* keeps fingers of 10 um or less (wider fingers have a lower threshold in this kit, which the
* first cut leaned on). I2 R2 >= 0.3 V there leaves pad + V_GS1 <= 0.84 V, so M1 and M2 run at
* low current density at L 0.25 um and 0.5 um (the kit's reverse short-channel effect: the
* threshold falls with L up to about 0.5 um), and the pad sits lower than in the first cut. M1
* has no cascode: with its gate at vdd a cascode could not both leave M1 0.2 V of drain margin
* cold at ss (it needs a small V_GS) and stay out of triode hot at ff (R1 drops 0.35 V at 1 mA);
* without it M1's drain sits at d1, 0.45 V or more above V_G1 - V_T1. The price: d1's swing now
* reaches g1 through M1's Cgd (Zin at slow 44 Ohm). A neutralising MIM from out to g1 (the kit's
* smallest, 75 fF) gave 39 Ohm but took 18 % of the clock lane's 1 GHz swing into clkbuf at slow,
* and DR-12 failed there (the design failures, rx_front); it is not used.
* Supply: Cf goes to vdd, so d1r follows vdd as d1 does (a filter to vss held d1r still and
* turned supply ripple into out - ref above 100 MHz, FL-3). The main booster is sized for Zin;
* the replica's only job is its DC level, so its booster is 2 of the 48 main M2 fingers with 24x
* R2 as six R2 units in series (same current density, same resistor units: no systematic offset).
*
* Polarity: +I/2 into pad (the driver sources, din = 1) lowers M1's current, d1 rises, so
* out FALLS and ref RISES; slicer inp takes ref, inn takes out. Both outputs move, each by half
* of out - ref.
* Timing: no clock; a linear path, no peaking (figures below).
*
* Measured with benches/rx_front_ac.sp (signoff sim signoff/ashwire.toml rx_front_ac --corner X,
* schematic, 2026-12-20; out and ref loaded with 25 fF each):
*   figure                          typ      slow     fast
*   zin_ohm (1 GHz, pad excluded)   27.5     44.0     17.8     (limit 50; the architecture's aim 30)
*   zt_ohm (out - ref, 1 MHz)       998      913      1021
*   bw_ghz (150 fF at pad)          2.05     1.70     2.37     peaking_db 0.0 at all three
*   vpad_v                          0.315    0.293    0.318
*   vout_cm_v = vref_cm_v           0.831    0.813    0.837
*   swing_pos/neg_mv (+-0.2 mA DC)  -195/+197 -180/+180 -194/+202
*   power_mw (with replica, bias)   3.39     2.95     4.20     typ: 1.70 pJ/bit at 2 Gb/s
*   noise_out_uv (1 MHz-4 GHz rms)  1037     1037     1011
*   noise_in_pa_rthz (1 GHz)        17.9     21.0     16.5
*   i2r2_v / gm2r2 / m1_margin_v    0.512/6.37/0.577  0.477/4.86/0.467  0.581/7.96/0.666
*   psr_vdd 100 MHz/500 MHz/1 GHz   0.16/0.97/2.04  0.19/1.10/2.19  0.14/0.84/1.80 (out - ref per V)
*   psr_gnd 100 MHz/500 MHz/1 GHz   0.49/2.41/4.88  0.45/2.24/4.44  0.50/2.43/4.88
* Over the range (the same runs: --at temp = -40, 125 and vdd = 1.14, 1.26 at each corner, rows
* *_range): i2r2_v 0.318 V at worst (ss, 1.14 V, -40 C), gm2r2 4.86 at worst (ss, 1.14 V, 125 C),
* m1_margin_v 0.467 V at worst (ss, 1.14 V, 125 C), zin_ohm 44.0 at worst (ss, 1.14 V, 125 C);
* vpad_v 0.240 (ff, 1.14 V, 125 C) to 0.381 V (ss, 1.26 V, -40 C); bw_ghz 1.70 to 2.37; zt_ohm
* 742 (ff, 1.14 V, 125 C) to 1261 (ss, 1.26 V, -40 C); out CM 0.758 to 0.902 V; power_mw 2.00 to
* 5.41.
* Passives against transistors (the slow and fast run.sp of those runs with res and cap swapped to
* bcs at slow and wcs at fast, ngspice -b, 2026-12-20): slow with bcs: zin 35.4, i2r2 0.446,
* gm2r2 4.48, margin 0.442, Z_T 709, bw 1.96; fast with wcs: zin 22.1, i2r2 0.602, Z_T 1294.
* benches/rx_front_ripple.sp (signoff sim ... rx_front_ripple --corner X, 2026-12-20): PRBS7 from
* a txdrv through the 3 mm channel (quiet aggressors), eye at ref - out, clean / with three 10 mV
* tones (103 MHz, 517 MHz, 1.013 GHz) on the RX supply: typ 381.5 mV x 0.916 UI / 345.5 x 0.876,
* slow 335.1 x 0.876 / 287.8 x 0.812, fast 389.1 x 0.924 / 352.8 x 0.898. The first cut, same
* bench, typ: 404.7 x 0.938 / 320.0 x 0.884.
* The clock lane's rx_front into clkbuf (signoff sim ... clkbuf_rx_mm --corner X --samples 30,
* 2026-12-20): worst spacing error 20.7 / 33.8 / 17.4 ps typ/slow/fast (row dr12_spacing, 25 ps:
* missed at slow by one sample); out carries 174 mV peak-to-peak at 1 GHz there at slow.
* Scratch runs (not in signoff): out - ref offset from mismatch, 30 samples of signoff's mismatch
* draw on an operating-point deck: sigma 14.0 / 11.4 / 16.3 mV typ/slow/fast (the first cut, the
* same way at typ: 14.1 mV); of the part from thresholds the pair carries about three quarters of
* the variance, the sinks one quarter (sensitivity per device, typ). Start-up from vdd = 0 (10 ns
* and 1 us ramps) at typ, slow, fast and at ss/-40 C/1.14 V, tt/-40 C/1.14 V, ff/125 C/1.26 V:
* settles to the operating point.
*
* Resistors are rppd (260 Ohm/sq): 360 Ohm to 31 kOhm in a few squares with little parasitic
* capacitance; rsil (7 Ohm/sq) would need 50 to 4500 squares. Main-path devices are four copies
* (m=4) of the replica's unit devices (sink, M1, R1), so main and replica match by construction.
* Wire-load estimates: 2 fF on each internal net (schematic only; removed once the cell is drawn).

.subckt rx_front pad out ref vdd vss

* ---- main RGC: four units (m=4) of the replica's sink, M1 and R1 ----
XMB   pad nbs vss vss sg13_lv_nmos w=24u l=1u ng=12 m=4   ; pad sink, 6x MNa a unit: 0.62 mA typ (0.40 at ss -40 C), 2.5x the 0.25 mA peak at typ so M1 never cuts off; 96 um2 a unit for matching (DR-2)
XM1   d1 g1 pad vss sg13_lv_nmos w=50u l=0.25u ng=5 m=4   ; common gate, 200 um in 10 um fingers at 3.1 uA/um typ: gm1 11 mS; L 0.25u: the lowest V_GS (0.45 V at ss -40 C) for its gate capacitance, which sets the booster's bandwidth
XM2   g1 pad vss vss sg13_lv_nmos w=120u l=0.5u ng=12 m=4 ; booster, 480 um in 10 um fingers at 2.9 uA/um typ: gm2 22 mS; pad = its V_GS, 0.37 V at ss -40 C (L 0.5u for the low threshold: the stack); its gate capacitance sits on pad
XR2   vdd g1 vss rppd w=1u l=5.5u m=4                    ; R2 371 Ohm: I2 R2 0.51 V typ, 0.32 V at ss 1.14 V -40 C (DR-15 >= 0.3); gm2 R2 4.9-8; less R2 means more booster current
XR1   vdd d1 vss rppd w=2u l=9u m=4                      ; R1 292 Ohm: 0.29 V/mA at d1, x3.4 in the pair: Z_T 1 kOhm; 2 um wide for matching; larger R1 slows d1 (M1's drain sits on it)
Cw_g1 g1 vss 2f    ; wire-load estimate
Cw_d1 d1 vss 2f    ; wire-load estimate

* ---- replica RGC: no input current; d1r is d1 at zero line current ----
XMBr  padr nbs vss vss sg13_lv_nmos w=24u l=1u ng=12 m=1  ; replica sink, a quarter of XMB: 0.16 mA typ
XM1r  d1r g1r padr vss sg13_lv_nmos w=50u l=0.25u ng=5 m=1 ; replica of XM1 (one unit)
XM2r  g1r padr vss vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1  ; replica booster: 2 of XM2's 48 fingers at the same density, 58 uA typ; it only holds padr at pad's level
XR2ra vdd r2s1 vss rppd w=1u l=5.5u m=1                   ; replica R2: six R2 units in series (24x R2, as XM2r is 1/24 of XM2)
XR2rb r2s1 r2s2 vss rppd w=1u l=5.5u m=1                  ; replica R2, unit 2 of 6
XR2rc r2s2 r2s3 vss rppd w=1u l=5.5u m=1                  ; replica R2, unit 3 of 6
XR2rd r2s3 r2s4 vss rppd w=1u l=5.5u m=1                  ; replica R2, unit 4 of 6
XR2re r2s4 r2s5 vss rppd w=1u l=5.5u m=1                  ; replica R2, unit 5 of 6
XR2rf r2s5 g1r vss rppd w=1u l=5.5u m=1                   ; replica R2, unit 6 of 6
XR1r  vdd d1r vss rppd w=2u l=9u m=1                      ; replica R1, 1.17 kOhm (4x, at a quarter of the current)
XCf   d1r vdd cap_cmim w=18u l=18u                        ; 0.49 pF to vdd: with R1r a 280 MHz pole that keeps the replica's noise off ref, while d1r follows vdd like d1 (FL-3)
Cw_padr padr vss 2f ; wire-load estimate
Cw_g1r g1r vss 2f   ; wire-load estimate
Cw_d1r d1r vss 2f   ; wire-load estimate
Cw_r2s1 r2s1 vss 2f ; wire-load estimate
Cw_r2s2 r2s2 vss 2f ; wire-load estimate
Cw_r2s3 r2s3 vss 2f ; wire-load estimate
Cw_r2s4 r2s4 vss 2f ; wire-load estimate
Cw_r2s5 r2s5 vss 2f ; wire-load estimate

* ---- gain stage: one resistively loaded differential pair ----
XM3a  out d1 tail vss sg13_lv_nmos w=24u l=0.18u ng=6    ; 0.26 mA at gm/Id 12: gm3 3.2 mS, gain gm3 (R3||ro3) 3.4; 4.3 um2 for matching (its Vt mismatch is the larger part of the offset sigma); bigger loads d1
XM3b  ref d1r tail vss sg13_lv_nmos w=24u l=0.18u ng=6   ; matched to XM3a
XMT   tail nbt vss vss sg13_lv_nmos w=80u l=0.5u ng=40   ; tail, 20x MTd: 0.53 mA typ; Vdsat 0.13-0.23 V below the 0.41-0.50 V tail node
XR3a  vdd out vss rppd w=1u l=5.2u                       ; R3 1.41 kOhm: drop I_T/2 R3 0.37 V, out CM 0.76-0.90 V over the range; more R3 slows out (the slicers or clkbuf load it)
XR3b  vdd ref vss rppd w=1u l=5.2u                       ; matched to XR3a
Cw_tail tail vss 2f ; wire-load estimate

* ---- tail reference: I_T = 20 (vdd - V_GS(MTd)) / Rt, so (out + ref)/2 = vdd - 10 R3/Rt (vdd - V_GS) ~ 0.47 vdd + 0.53 V_GS ----
XRt   vdd nbt vss rppd w=0.5u l=60u                      ; Rt 31 kOhm: 26 uA typ; R3/Rt sets the common mode, both rppd, so the sheet corner cancels
XMTd  nbt nbt vss vss sg13_lv_nmos w=4u l=0.5u ng=2      ; diode, 2 um fingers as in XMT: V_GS 0.42 V typ (near its zero-temperature-coefficient point)
XCbt  nbt vss cap_cmim w=15u l=15u                       ; 0.34 pF: bypasses the tail's gate (bias noise, supply coupling)
Cw_nbt nbt vss 2f   ; wire-load estimate

* ---- pad-sink reference: beta multiplier, K = 4, 27 uA typ (17 at ss -40 C, 47 at ff 125 C): gm(MNa) follows 1/Rs ----
XMPa  pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2        ; PMOS mirror 1:1, L 0.5u for rout
XMPb  nbs pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2       ; PMOS mirror output into MNa
XMNa  nbs nbs vss vss sg13_lv_nmos w=4u l=1u ng=2        ; 1x diode, the unit the pad sinks copy (2 um fingers, L 1u as in XMB)
XMNb  pb nbs rs vss sg13_lv_nmos w=16u l=1u ng=8         ; 4x, degenerated by Rs
XRs   rs vss vss rppd w=1u l=15u                         ; Rs 3.95 kOhm: sets the reference current
XCbs  nbs vss cap_cmim w=15u l=15u                       ; 0.34 pF: bypasses the sinks' gate
XMSP  su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1     ; start-up: weak pull-up of su, 0.3-1 uA
XMST2 su nbs vss vss sg13_lv_nmos w=4u l=0.13u ng=1      ; start-up: pulls su low once nbs is up
XMST1 pb su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1      ; start-up: pulls pb low (turns the PMOS on) while the reference is off
Cw_pb pb vss 2f     ; wire-load estimate
Cw_nbs nbs vss 2f   ; wire-load estimate
Cw_rs rs vss 2f     ; wire-load estimate
Cw_su su vss 2f     ; wire-load estimate
.ends rx_front
