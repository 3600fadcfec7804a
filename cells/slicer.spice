* slicer -- StrongARM comparator with a held output and a 6-bit offset trim, one of two a bit
*
* Ports:  inp inn  differential input from rx_front (ref and out), common mode 0.65-1.0 V
*         ck       sampling clock from the deskew, full-swing CMOS, 1 GHz, 50 % duty
*         t5       trim sign (0: raises the threshold, 1: lowers it)
*         t4..t0   trim magnitude, binary, t0 the LSB; code 0 (all low) is no trim
*         q qb     decision, held for a whole clock period; q = 1 when inp - inn > threshold
*         vdd vss  1.2 V supply and ground
*
* Timing contract: samples inp - inn at the rising edge of ck; the StrongARM evaluates while ck is
* high and precharges while it is low. For +-20 mV, q/qb cross 50 % 0.15-0.27 ns after ck rises and
* are within 10 % of the rail by 0.34 ns (slow); they hold until the next decision and never return
* to a reset level. A decision needs the evaluation phase: +-2 mV resolves in 455 ps at slow.
* Codes are static levels; change them while ck is low. After a change of t4..t0 the trim is within
* 2 % of its new value 1 ns later; after a change of t5, 5 ns later (scratch run, typ).
*
* Core: NMOS-input StrongARM (M0 tail switch, M1/M2 input pair, M3/M4 NMOS and M5/M6 PMOS
* cross-coupled pairs, M7-M10 precharge, M11 equaliser). Its outputs sp/sn (both high in precharge; sp falls when
* inp wins) drive a held output stage: q is pulled up by a PMOS on sp and down by an NMOS on
* r = !sn, qb the mirror image, and a weak cross-coupled inverter pair keeps the state while sp and
* sn are precharged. sp and sn each carry a dummy PMOS whose drain and source sit on the other
* output, so the gate-drain capacitance they see does not depend on the last decision (without it
* the threshold moved +-0.8 mV with the previous bit).
* M11 ties xp to xn in precharge: at slow the precharge PMOS alone left 1.3 mV of xp - xn from the
* last decision at the next sampling edge (scratch run, 2026-12-20; the figures below predate M11).
*
* Trim (why this way): a binary-weighted auxiliary input pair in parallel with M1/M2 on the same
* tail, its gates at DC rails c +- dV around the inputs' own common mode. Its offset is
* dV x gm_aux/gm_main; aux unit and main pair are built from identical 0.5 um fingers (main: 10 of
* them), so gm_aux/gm_main is a finger count, 1/10, at every corner -- as long as the aux gates sit
* at the inputs' common mode (3.4 % of gain per 10 mV of CM error). So the rails are centred on the
* sensed input CM (two 100 kOhm rppd from inp and inn, no DC current: they feed only an OTA gate)
* by a loop: an OTA compares the ladder's centre c with the sensed CM and drives the PMOS that feeds
* the ladder from the top; the ladder runs to vss, so its current is c / R and every rail step is
* c x (resistor ratio): dV follows the CM, not vdd or the sheet resistance. Ladder and bottom
* resistors are 9-10 um rppd units (series or parallel), so the ratios hold over corners.
* Rails: c +- 10.9, +- 43.6, +- 87 mV (1x, 4x, 8x of 21.8 mV at c = 0.8 V); bits: t0 1 unit on 1x,
* t1 2 units on 1x, t2 1 unit on 4x, t3 1 unit on 8x, t4 2 units on 8x (1:2:4:8:16). A bit that is
* off holds its aux gates at vss (no current); t5 swaps the two rails of each pair. The selected
* rails carry 96 fF each behind 1u/2u switches, so a gate rides within ~20 mV of its rail through
* the StrongARM's kickback and a code change settles in ~2 ns. The kickback still lowers the aux
* gates' CM while they decide, more when more units share a rail: the trim compresses ~8 % at code 31
* (code 16 gives 1.9x code 8); the rails are scaled 7 % up so that code 31 reaches 60 mV at all three
* corners while the mean LSB stays at or below 2 mV.
* Other ways weighed: a capacitor DAC on the integrating nodes or current injection gives an offset
* that scales with overdrive or 1/gm (+-20-30 % over corners); rails from a vdd divider put the aux
* CM 40 mV off the input CM at slow and fast, which moved the LSB -16 % / +17 % in a run of this
* circuit. No switch touches inp or inn (DR-8).
*
* Own bias: the trim reference (CM sense, OTA with a two-diode bias, ladder) is inside; the
* StrongARM needs none beyond the clock.
*
* Figures (benches/slicer.sp; signoff sim signoff/ashwire.toml slicer --corner X, schematic,
* 2026-12-19; CM 0.8 V, 12 fF on q and qb, no mismatch):
*   figure                                 typ        slow       fast
*   t_cq_ps, +-20 mV, ck 50 % to q 50 %      198        272        148     (budget 300 at slow)
*   t_settle_ps, to within 10 % of the rail  247        341        183
*   t_cq_2mv_ps, +-2 mV                      287        455        207     (ck high 500 ps)
*   errors_small, +-2 mV, 10 decisions       0          0          0
*   offset0_mv, code 0, no mismatch          0.00       0.00       0.03
*   trim_step1_mv, code 0 to +1              2.09       2.10       2.04
*   trim_lsb_mv, (range_pos - range_neg)/62  1.948      1.976      1.939   (budget <= 2)
*   trim_range_pos_mv / trim_range_neg_mv    +-60.40    +-61.26    +-60.12  (budget >= +-60)
*   power_uw, 1 GHz, toggling data, with ref 159        141        184     (0.08 pJ/bit at typ)
*   cin_ff of inp, evaluation / precharge    17.5/13.7  17.0/13.6  18.1/13.9
* Scratch runs (ngspice on this netlist, same corners, 2026-12-19, not in signoff):
*   t_cq at slow for an input CM of 0.65 V: 378 ps; at 1.0 V: 269 ps (the 300 ps budget holds for
*   CM >= ~0.75 V; rx_front's CM is 0.79-0.81 V). The trim rails follow the input CM up to 0.9 V at
*   slow (at 0.95 V the ladder's top runs out of headroom and c sits 25 mV low); the LSB is
*   proportional to the CM: 1.6 mV at 0.65 V, 2.0 mV at 0.8 V, 2.4 mV at 0.9 V (rail voltages).
*   Code change (typ): t3 and t4 switched on, the rail difference is within 2 % from 1 ns on (the
*   ladder centre dips 28 mV and the loop brings it back in ~60 ns); t5 flipped: within 2 % after
*   5 ns. A 20 mV step of the input CM settles in 300 ns with 33 % overshoot (fast). History:
*   threshold after a 0 and after a 1 differ by 0.02 mV (typ, q preset, code 0 and code 1).
*
* Wire-load estimates: 2 fF on each switching net and on each aux gate inside the cell (schematic
* only; removed once drawn). The other trim nets are DC and carry 24-96 fF of MIM or 1 pF of MOS
* capacitance already, next to which 2 fF of wire changes nothing.

.subckt slicer inp inn ck t5 t4 t3 t2 t1 t0 q qb vdd vss

* ---- StrongARM core ----
XM0  tail ck vss vss sg13_lv_nmos w=12u l=0.13u ng=2  ; tail switch: pulls tail to 0 within ~30 ps of ck rising; larger gave little (t_cq sweep)
XM1  xp inp tail vss sg13_lv_nmos w=5u l=0.13u ng=10  ; input, 10 fingers of 0.5 um = the trim unit; 5 um: t_cq 275 ps at slow vs 313 ps with 4 um
XM2  xn inn tail vss sg13_lv_nmos w=5u l=0.13u ng=10  ; matched to XM1
XM3  sp sn xp vss sg13_lv_nmos w=3u l=0.13u           ; NMOS latch pair: regeneration gm at the 0.6 V trip point
XM4  sn sp xn vss sg13_lv_nmos w=3u l=0.13u           ; matched to XM3
XM5  sp sn vdd vdd sg13_lv_pmos w=2u l=0.13u          ; PMOS latch pair; wider added load faster than gm
XM6  sn sp vdd vdd sg13_lv_pmos w=2u l=0.13u          ; matched to XM5
XM7  sp ck vdd vdd sg13_lv_pmos w=1u l=0.13u          ; precharge sp to vdd in < 250 ps at slow
XM8  sn ck vdd vdd sg13_lv_pmos w=1u l=0.13u          ; precharge sn
XM9  xp ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; precharge xp: no memory of the last decision on the integrating node
XM10 xn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; precharge xn
XM11 xp ck xn vdd sg13_lv_pmos w=0.5u l=0.13u         ; equalises xp and xn in precharge: at slow xp - xn kept 1.3 mV of the last decision

* ---- held output: q up by sp, down by r = !sn; qb the mirror; weak keeper ----
XIsn s sp vss vss sg13_lv_nmos w=0.3u l=0.13u         ; s = !sp, skewed high (weak NMOS): trips early as sp falls
XIsp s sp vdd vdd sg13_lv_pmos w=1.2u l=0.13u         ; strong PMOS of the s inverter
XIrn r sn vss vss sg13_lv_nmos w=0.3u l=0.13u         ; r = !sn, same as s
XIrp r sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u         ; strong PMOS of the r inverter
XMqu q sp vdd vdd sg13_lv_pmos w=1.4u l=0.13u         ; pulls q up when sp falls (inp won): 12 fF in ~60 ps at slow
XMqd q r vss vss sg13_lv_nmos w=1.2u l=0.13u          ; pulls q down when sn falls
XMbu qb sn vdd vdd sg13_lv_pmos w=1.4u l=0.13u        ; qb's pull-up, as XMqu
XMbd qb s vss vss sg13_lv_nmos w=1.2u l=0.13u         ; qb's pull-down, as XMqd
XDq  qb sp qb vdd sg13_lv_pmos w=0.59u l=0.13u        ; dummy: sp sees overlap to qb as well as to q; 0.42 x XMqu nulls the history offset
XDb  q sn q vdd sg13_lv_pmos w=0.59u l=0.13u          ; dummy for sn, as XDq
XK1n qb q vss vss sg13_lv_nmos w=0.15u l=0.2u         ; keeper: minimum width, long, so the drivers win in ~20 ps
XK1p qb q vdd vdd sg13_lv_pmos w=0.15u l=0.2u         ; keeper
XK2n q qb vss vss sg13_lv_nmos w=0.15u l=0.2u         ; keeper
XK2p q qb vdd vdd sg13_lv_pmos w=0.15u l=0.2u         ; keeper

* ---- trim: auxiliary pair of 0.5 um units (= one finger of XM1) on the main tail; a bit that is on
* puts its gates on the rails, one that is off holds them at vss (no current) ----
XA0p xp g0p tail vss sg13_lv_nmos w=0.5u l=0.13u      ; t0: 1 unit on the 1x rails = 1 LSB
XA0n xn g0n tail vss sg13_lv_nmos w=0.5u l=0.13u      ; t0, n side
XA1p xp g1p tail vss sg13_lv_nmos w=1u l=0.13u ng=2   ; t1: 2 units on 1x = 2 LSB
XA1n xn g1n tail vss sg13_lv_nmos w=1u l=0.13u ng=2   ; t1, n side
XA2p xp g2p tail vss sg13_lv_nmos w=0.5u l=0.13u      ; t2: 1 unit on 4x = 4 LSB
XA2n xn g2n tail vss sg13_lv_nmos w=0.5u l=0.13u      ; t2, n side
XA3p xp g3p tail vss sg13_lv_nmos w=0.5u l=0.13u      ; t3: 1 unit on 8x = 8 LSB
XA3n xn g3n tail vss sg13_lv_nmos w=0.5u l=0.13u      ; t3, n side
XA4p xp g4p tail vss sg13_lv_nmos w=1u l=0.13u ng=2   ; t4: 2 units on 8x = 16 LSB
XA4n xn g4n tail vss sg13_lv_nmos w=1u l=0.13u ng=2   ; t4, n side
Xb0 t0 rp1 rn1 g0p g0n vdd vss slicer_bit             ; t0 on the 1x rails
Xb1 t1 rp1 rn1 g1p g1n vdd vss slicer_bit             ; t1 on the 1x rails
Xb2 t2 rp4 rn4 g2p g2n vdd vss slicer_bit             ; t2 on the 4x rails
Xb3 t3 rp8 rn8 g3p g3n vdd vss slicer_bit             ; t3 on the 8x rails
Xb4 t4 rp8 rn8 g4p g4n vdd vss slicer_bit             ; t4 on the 8x rails
* sign: rp = t5 ? h : l (p side), rn = t5 ? l : h; t5 = 0 puts the high rail on the n side
Xi5  t5 t5b vdd vss slicer_inv                        ; t5b = !t5
Xs1  h1 rp1 t5 t5b vdd vss slicer_tgw                 ; static switch, 1x high rail to the p side when t5
Xs2  l1 rp1 t5b t5 vdd vss slicer_tgw                 ; 1x low rail to the p side when !t5
Xs3  l1 rn1 t5 t5b vdd vss slicer_tgw                 ; 1x low rail to the n side when t5
Xs4  h1 rn1 t5b t5 vdd vss slicer_tgw                 ; 1x high rail to the n side when !t5
Xs5  h4 rp4 t5 t5b vdd vss slicer_tgw                 ; as Xs1 for the 4x rails
Xs6  l4 rp4 t5b t5 vdd vss slicer_tgw                 ; as Xs2
Xs7  l4 rn4 t5 t5b vdd vss slicer_tgw                 ; as Xs3
Xs8  h4 rn4 t5b t5 vdd vss slicer_tgw                 ; as Xs4
Xs9  h8 rp8 t5 t5b vdd vss slicer_tgw                 ; as Xs1 for the 8x rails
Xs10 l8 rp8 t5b t5 vdd vss slicer_tgw                 ; as Xs2
Xs11 l8 rn8 t5 t5b vdd vss slicer_tgw                 ; as Xs3
Xs12 h8 rn8 t5b t5 vdd vss slicer_tgw                 ; as Xs4

XCp1 rp1 vss cap_cmim w=8u l=8u                       ; 96 fF on each selected rail: takes the aux gates' kickback through the wide switches
XCn1 rn1 vss cap_cmim w=8u l=8u                       ; as XCp1
XCp4 rp4 vss cap_cmim w=8u l=8u                       ; as XCp1
XCn4 rn4 vss cap_cmim w=8u l=8u                       ; as XCp1
XCp8 rp8 vss cap_cmim w=8u l=8u                       ; as XCp1
XCn8 rn8 vss cap_cmim w=8u l=8u                       ; as XCp1

* ---- trim reference: input CM sense, OTA, ladder ----
XRcp inp cms vss rppd w=0.5u l=196u                   ; 100 kOhm: senses the CM, carries only the OTA's gate current; 1.3 % load on rx_front's 2.6 kOhm
XRcn inn cms vss rppd w=0.5u l=196u                   ; matched to XRcp
XCcms cms vss cap_cmim w=5u l=5u                      ; 37 fF: filters the sensed CM (2 ns)
XMB1 nb nb vdd vdd sg13_lv_pmos w=0.5u l=2u           ; bias: PMOS diode over NMOS diode, ~3 uA; the OTA needs no precise current
XMB3 nb nb vss vss sg13_lv_nmos w=1u l=1u             ; bias NMOS diode, mirrored 1:1 into the OTA tail
XMT  ot nb vss vss sg13_lv_nmos w=1u l=1u             ; OTA tail
XMA  oa c ot vss sg13_lv_nmos w=0.5u l=4u             ; OTA input (ladder centre); long: its Vgs puts ot at 0.3 V so XMBb stays saturated (gain ~40)
XMBb ob cms ot vss sg13_lv_nmos w=0.5u l=4u           ; OTA input (sensed CM), matched to XMA
XMLa oa oa vdd vdd sg13_lv_pmos w=2u l=2u             ; OTA mirror load
XMLb ob oa vdd vdd sg13_lv_pmos w=2u l=2u             ; OTA mirror load, output ob
XCc  vdd ob vdd vdd sg13_lv_pmos w=12u l=12u          ; ~1 pF MOS capacitor: dominant pole at ob; 25 % overshoot at fast, settles in 300 ns
XMPL h8 ob vdd vdd sg13_lv_pmos w=12u l=0.5u          ; feeds the ladder, 25 uA; 12 um puts ob next to oa: c within 1 mV of the CM at all corners
XRa1 h8 h4 vss rppd w=0.5u l=10u m=3                  ; ladder: 3 units in parallel (4 steps of U/12)
XRb1 h4 h1 vss rppd w=0.5u l=10u m=4                  ; 4 units in parallel (3 steps)
XRc1 h1 c vss rppd w=0.5u l=10u m=12                  ; 12 units U in parallel (1 step): h1 - l1 = 21.8 mV at c = 0.8 V
XRc2 c l1 vss rppd w=0.5u l=10u m=12                  ; as XRc1
XRb2 l1 l4 vss rppd w=0.5u l=10u m=4                  ; as XRb1
XRa2 l4 l8 vss rppd w=0.5u l=10u m=3                  ; as XRa1
XRd1 l8 d1 vss rppd w=0.5u l=9.07u                     ; bottom: 6 units of 0.909 U in series; step/c = 2/(8 + 72 x 0.909) = 1/36.7
XRd2 d1 d2 vss rppd w=0.5u l=9.07u                     ; bottom unit
XRd3 d2 d3 vss rppd w=0.5u l=9.07u                     ; bottom unit
XRd4 d3 d4 vss rppd w=0.5u l=9.07u                     ; bottom unit
XRd5 d4 d5 vss rppd w=0.5u l=9.07u                     ; bottom unit
XRd6 d5 vss vss rppd w=0.5u l=9.07u                    ; bottom unit
XCr1 h8 vss cap_cmim w=4u l=4u                        ; 24 fF on each rail: shares kickback; more slows the loop (overshoot)
XCr2 h4 vss cap_cmim w=4u l=4u                        ; as XCr1
XCr3 h1 vss cap_cmim w=4u l=4u                        ; as XCr1
XCr4 l1 vss cap_cmim w=4u l=4u                        ; as XCr1
XCr5 l4 vss cap_cmim w=4u l=4u                        ; as XCr1
XCr6 l8 vss cap_cmim w=4u l=4u                        ; as XCr1

* ---- wire-load estimates ----
Cw_tail tail vss 2f  ; wire-load estimate
Cw_xp   xp vss 2f    ; wire-load estimate
Cw_xn   xn vss 2f    ; wire-load estimate
Cw_sp   sp vss 2f    ; wire-load estimate
Cw_sn   sn vss 2f    ; wire-load estimate
Cw_s    s vss 2f     ; wire-load estimate
Cw_r    r vss 2f     ; wire-load estimate
Cw_g0p   g0p vss 2f   ; wire-load estimate (aux gate)
Cw_g0n   g0n vss 2f   ; wire-load estimate (aux gate)
Cw_g1p   g1p vss 2f   ; wire-load estimate (aux gate)
Cw_g1n   g1n vss 2f   ; wire-load estimate (aux gate)
Cw_g2p   g2p vss 2f   ; wire-load estimate (aux gate)
Cw_g2n   g2n vss 2f   ; wire-load estimate (aux gate)
Cw_g3p   g3p vss 2f   ; wire-load estimate (aux gate)
Cw_g3n   g3n vss 2f   ; wire-load estimate (aux gate)
Cw_g4p   g4p vss 2f   ; wire-load estimate (aux gate)
Cw_g4n   g4n vss 2f   ; wire-load estimate (aux gate)
.ends slicer

* inverter y = !a (static code logic)
.subckt slicer_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.3u l=0.13u            ; static logic, small
XP y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u           ; static logic, small
.ends slicer_inv

* wide transmission gate: a few kOhm, so an aux gate follows its rail through a kickback edge
.subckt slicer_tgw a y en enb vdd vss
XN a en y vss sg13_lv_nmos w=1u l=0.13u               ; NMOS half
XP a enb y vdd sg13_lv_pmos w=2u l=0.13u              ; PMOS half: about 2 kOhm at 0.8 V
.ends slicer_tgw

* one trim bit: aux gates follow the rails when b is high, else are held at vss
.subckt slicer_bit b rp rn gp gn vdd vss
Xi b bb vdd vss slicer_inv                            ; bb = !b
Xt1 rp gp b bb vdd vss slicer_tgw                     ; p-side gate to its rail
Xt2 rn gn b bb vdd vss slicer_tgw                     ; n-side gate to its rail
XNp gp bb vss vss sg13_lv_nmos w=0.15u l=0.13u        ; off bit: p-side aux gate to vss (no current)
XNn gn bb vss vss sg13_lv_nmos w=0.15u l=0.13u        ; off bit: n-side aux gate to vss
.ends slicer_bit
