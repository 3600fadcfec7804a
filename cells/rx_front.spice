* rx_front -- regulated-cascode (RGC) transimpedance receiver front end of one ashwire lane
*
* Ports:  pad  current-mode input: the line's far end (150 fF of pad plus ESD sit outside the cell)
*         out  signal output of the gain stage
*         ref  replica output: the reference for out (slicer threshold)
*         vdd vss  1.2 V supply and ground
*
* Function: M1 (common gate, source at pad) with the booster M2/R2 holding its gate (RGC) takes the
* line current at low input impedance, Zin = 1/(gm1 (1 + gm2 R2)); cascode MC holds M1's drain;
* R1 turns the current into voltage at d1. A replica RGC at a quarter of the current, with no
* input, gives d1r, the level of d1 at zero line current (filtered by Cf). The one gain stage is a
* resistively loaded differential pair M3a/M3b: out follows d1, ref follows d1r, so
* out - ref = Z_T x I(pad) with the common mode (out + ref)/2 fixed by the tail current.
* Own bias: a beta multiplier (constant gm, with start-up) sets the pad sinks; a resistor-fed
* diode sets the pair's tail so that the output common mode stays put over the corners.
*
* Polarity: +I/2 into pad (the driver sources, din = 1) lowers M1's current, d1 rises, so
* out FALLS and ref RISES; slicer inp takes ref, inn takes out. Both outputs move, each by half
* of out - ref.
* Timing: no clock; a linear path, 1.6 GHz (slow) to 2.0 GHz (fast) of bandwidth with the 150 fF
* pad capacitor, no peaking; about 0.2 ns from pad current to out - ref (see below).
*
* DR-15 voltage stack at slow (1.14 V, 125 C; typ in brackets): pad = V_GS2 = 0.345 V [0.371 V];
* V_G1 = pad + V_GS1 = 0.75 V; I2 R2 = vdd - V_G1 = 0.387 V [0.420 V]; gm2 R2 (dV_G1/dV_pad)
* = 4.55 [5.52]; M1's drain s1 = vdd - V_GS(MC) = 0.65 V, 0.220 V above V_G1 - V_T1 at the
* largest signal (-0.25 mA into pad; V_T1 the model's threshold) [0.282 V]; with the
* constant-current threshold (0.1 uA x W/L) instead, 0.163 V [0.240 V]. M1 and M2 at L 0.18 um:
* the kit's reverse short-channel effect gives them an 80 mV lower threshold than at 0.13 um,
* which is what makes the stack fit.
*
* Measured with benches/rx_front_ac.sp (signoff sim signoff/ashwire.toml rx_front_ac --corner X,
* schematic, 2026-12-19; out and ref loaded with 25 fF each):
*   figure                          typ      slow     fast
*   zin_ohm (1 GHz, pad excluded)   21.1     29.2     15.4
*   zt_ohm (out - ref, 1 MHz)       1071     985      1081
*   bw_ghz (150 fF at pad)          1.82     1.60     1.97     peaking_db 0.0 at all three
*   vpad_v                          0.371    0.345    0.377
*   vout_cm_v = vref_cm_v           0.805    0.792    0.806
*   swing_pos/neg_mv (+-0.2 mA DC)  -208/+211 -193/+194 -201/+213
*   power_mw (with replica, bias)   3.37     2.92     4.23     typ: 1.69 pJ/bit at 2 Gb/s
*   noise_out_uv (1 MHz-4 GHz rms)  971      984      926
*   noise_in_pa_rthz (1 GHz)        17.0     19.6     15.8
* Scratch runs (ngspice on this netlist, same corners, 2026-12-19, not in signoff):
*   out - ref offset, 30 mismatch seeds: sigma 11.0 / 9.0 / 12.7 mV, largest 26 / 23 / 30 mV
*   eye of out - ref, +-0.2 mA PRBS7 (254 bits, 40 ps edges) through 150 fF: inner height
*   392 / 364 / 385 mV, width 490-495 ps; through the 3 mm data channel model (chan3mm_data, a
*   150 fF pad at each end): 404 / 376 / 397 mV
*   delay, pad current 50 % to out - ref = 0 (+-0.2 mA step): 158-200 / 181-221 / 144-184 ps
*   start-up from vdd = 0 (10 ns and 1 us ramps): settles to the operating point at all three
*
* Resistors are rppd (260 Ohm/sq): 317 Ohm to 26 kOhm in a few squares with little parasitic
* capacitance; rsil (7 Ohm/sq) would need 45 to 3700 squares. Main-path devices are four copies
* (m=4) of the replica's unit devices, so main and replica match by construction.
* Wire-load estimates: 2 fF on each internal net (schematic only; removed once the cell is drawn).

.subckt rx_front pad out ref vdd vss

* ---- main RGC: four units (m=4) of the replica's devices ----
XMB   pad nbs vss vss sg13_lv_nmos w=24u l=1u ng=12 m=4   ; pad sink, 6x MNa a unit: 0.64 mA typ (0.72 slow), 2.5x the 0.25 mA peak so M1 never cuts off; 96 um2 a unit for matching (DR-2); Vdsat 0.20-0.28 V < pad
XM1   s1 g1 pad vss sg13_lv_nmos w=48u l=0.18u ng=2 m=4   ; common gate, 192 um at 3.3 uA/um: gm1 11.6 mS at gm/Id 18; L 0.18u: 80 mV lower Vt than 0.13u (reverse short-channel effect); 24 um fingers
XMC   d1 vdd s1 vss sg13_lv_nmos w=28u l=0.25u ng=2 m=4   ; cascode, gate at vdd: keeps d1's swing off M1's Cgd and gds (Zin 1 GHz at slow 29 Ohm, 37 Ohm without it); 112 um: Vgs 0.49 V (slow) leaves M1 0.22 V of margin; wider loads d1
XM2   g1 pad vss vss sg13_lv_nmos w=60u l=0.18u ng=3 m=4  ; booster, 1.05 mA at gm/Id 17: gm2 18 mS; its gm2/C(g1) sets Zin at 1 GHz; pad = its V_GS, 0.34-0.38 V
XR2   vdd g1 vss rppd w=1u l=5.92u m=4                   ; R2 400 Ohm: I2 R2 0.39-0.49 V, gm2 R2 4.5-6.6; 600 Ohm (0.7x the current) gives 34 Ohm Zin at slow
XR1   vdd d1 vss rppd w=2u l=9.5u m=4                    ; R1 317 Ohm: 0.32 V/mA at d1, x3.4 in the pair: Z_T 1.07 kOhm; 2 um wide for matching; larger R1 slows d1
Cw_g1 g1 vss 2f    ; wire-load estimate
Cw_s1 s1 vss 2f    ; wire-load estimate
Cw_d1 d1 vss 2f    ; wire-load estimate

* ---- replica RGC: one unit, no input current; d1r is d1 at zero line current ----
XMBr  padr nbs vss vss sg13_lv_nmos w=24u l=1u ng=12 m=1  ; replica sink, a quarter of XMB: 0.16 mA
XM1r  s1r g1r padr vss sg13_lv_nmos w=48u l=0.18u ng=2 m=1 ; replica of XM1 (one unit)
XMCr  d1r vdd s1r vss sg13_lv_nmos w=28u l=0.25u ng=2 m=1 ; replica of XMC (one unit)
XM2r  g1r padr vss vss sg13_lv_nmos w=60u l=0.18u ng=3 m=1 ; replica of XM2 (one unit)
XR2r  vdd g1r vss rppd w=1u l=5.92u m=1                  ; replica R2, 1.6 kOhm (4x, at a quarter of the current)
XR1r  vdd d1r vss rppd w=2u l=9.5u m=1                   ; replica R1, 1.27 kOhm (4x, at a quarter of the current)
XCf   d1r vss cap_cmim w=18u l=18u                       ; 0.49 pF: with R1r a 260 MHz pole, keeps the replica's noise off ref
Cw_padr padr vss 2f ; wire-load estimate
Cw_g1r g1r vss 2f   ; wire-load estimate
Cw_s1r s1r vss 2f   ; wire-load estimate
Cw_d1r d1r vss 2f   ; wire-load estimate

* ---- gain stage: one resistively loaded differential pair ----
XM3a  out d1 tail vss sg13_lv_nmos w=24u l=0.18u ng=6    ; 0.30 mA at gm/Id 11.6: gm3 3.5 mS, gain gm3 (R3||ro3) 3.4; 4.3 um2 for matching (its Vt mismatch is the larger part of the 11 mV offset sigma, estimate); bigger loads d1
XM3b  ref d1r tail vss sg13_lv_nmos w=24u l=0.18u ng=6   ; matched to XM3a
XMT   tail nbt vss vss sg13_lv_nmos w=80u l=0.5u ng=40   ; tail, 20x MTd: 0.61 mA; Vdsat 0.15-0.21 V below the 0.36-0.51 V tail node
XR3a  vdd out vss rppd w=1u l=4.8u                       ; R3 1.31 kOhm: drop I_T/2 R3 0.40 V, out CM 0.79-0.81 V; more R3 squeezes the pair's Vds at fast (d1 1.08 V)
XR3b  vdd ref vss rppd w=1u l=4.8u                       ; matched to XR3a
Cw_tail tail vss 2f ; wire-load estimate

* ---- tail reference: I_T = 20 (vdd - V_GS(MTd)) / Rt, so (out + ref)/2 = vdd - 10 R3/Rt (vdd - V_GS) ~ 0.45 vdd + 0.55 V_GS ----
XRt   vdd nbt vss rppd w=0.5u l=50u                      ; Rt 25.8 kOhm: 30 uA; R3/Rt sets the common mode, both rppd, so the sheet corner cancels
XMTd  nbt nbt vss vss sg13_lv_nmos w=4u l=0.5u ng=2      ; diode, 2 um fingers as in XMT: V_GS 0.43 V at all three corners (near its zero-temperature-coefficient point)
XCbt  nbt vss cap_cmim w=15u l=15u                       ; 0.34 pF: bypasses the tail's gate (bias noise, supply coupling)
Cw_nbt nbt vss 2f   ; wire-load estimate

* ---- pad-sink reference: beta multiplier, K = 4, 27 uA typ (31 slow, 26 fast): gm(MNa) follows 1/Rs ----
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
