* slicer -- StrongARM comparator with a held output and a 6-bit offset trim, one of two a bit
*
* Ports:  inp inn  differential input from rx_front (ref and out), common mode 0.7 V to vdd - 0.3 V
*         ck       sampling clock from the deskew, full-swing CMOS, 1 GHz, 50 % duty
*         t5       trim sign (0: raises the threshold, 1: lowers it)
*         t4..t0   trim magnitude m, binary, t0 the LSB; m = 0 is no trim, whatever t5
*         q qb     decision, held for a whole clock period; q = 1 when inp - inn > threshold
*         vdd vss  1.2 V supply and ground
*
* Timing contract: samples inp - inn at the rising edge of ck; the StrongARM evaluates while ck is
* high and precharges while it is low. For +-20 mV, q/qb cross 50 % 0.14-0.27 ns after ck rises and
* are within 10 % of the rail by 0.34 ns (slow); they hold until the next decision and never return
* to a reset level. A decision needs the evaluation phase: +-2 mV resolves in 453 ps at slow.
* Codes are static levels; change them while ck is low. After a code change gn - gp is within 0.1
* LSB-equivalent 32 ns later, where the calibration's first counted decision falls (typ, scratch
* run below); within 0.5 LSB after 0.6 ns for +15 -> +16 (both gates move, oppositely), 5.9 ns
* for t0 alone (one gate moves; its charge comes through the string's ~120 kOhm), 18.6 ns for t5
* at m = 16 (the gates exchange 160 mV). The calibration sets the sign at m = 0, where t5 moves
* nothing.
*
* Core: NMOS-input StrongARM (M0 tail switch, M1/M2 input pair, M3/M4 NMOS and M5/M6 PMOS
* cross-coupled pairs, M7-M10 precharge, M11 equaliser). Its outputs sp/sn (both high in precharge;
* sp falls when inp wins) drive a held output stage: q is pulled up by a PMOS on sp and down by an
* NMOS on r = !sn, qb the mirror image, and a weak cross-coupled inverter pair keeps the state while
* sp and sn are precharged. sp and sn each carry a dummy PMOS whose drain and source sit on the other
* output, so the gate-drain capacitance they see does not depend on the last decision (without it
* the threshold moved +-0.8 mV with the previous bit). M11 ties xp to xn in precharge: at slow the
* precharge PMOS alone left 1.3 mV of xp - xn from the last decision at the next sampling edge.
*
* Trim (why this way): one auxiliary pair XAp/XAn, always on, in parallel with M1/M2 on the same
* tail, its gates gp/gn on two taps of one resistor string centred on the inputs' own common mode.
* Its offset is (gn - gp) x gm_aux/gm_main; aux and main pair are built from identical 0.5 um
* fingers (aux 2, main 10), so gm_aux/gm_main is a finger count, 1/5, at every corner, as long as
* gp and gn are centred on the inputs' CM. The string is fed from the top by a PMOS that an OTA
* drives so that the string's centre c equals the sensed input CM (two 100 kOhm rppd from inp and
* inn, no DC current: they feed only an OTA gate); the string runs to vss, so its current is c / R
* and each segment is c x (resistor ratio): the step follows the CM, not vdd or the sheet
* resistance. Every string resistor is a 10 um rppd unit U (4 in parallel a segment; 16 units of
* 1.015 U in series below). Taps c + k s (u1..u16) and c - k s (l1..l15), s = c/79.9 (10.0 mV at
* 0.8 V). For a magnitude m, hi = u(ceil(m/2)) and lo = l(floor(m/2)) through two binary trees of
* PMOS 2:1 selectors (at the hi tree's leaves t0 picks u(k) or u(k+1)), so hi - lo = m s exactly;
* t5 puts hi on gn (t5 = 0, threshold up) or on gp. m = 0 puts both gates on c itself.
* Why: the trim is monotonic by construction. The threshold is a monotonic function of gn - gp, and
* gn - gp is a sum of string segments, all of one sign: no resistor or switch mismatch can reverse
* a step (the switches carry no DC current); only the gates' CM bends the steps, by at most 0.53
* LSB (known defect below). The aux pair's own mismatch is the same at every code
* (it is always on at the same CM), so it is one code-independent offset that the calibration
* removes with the rest. The trim it replaces switched binary-weighted aux units on and off; each
* unit brought its own threshold mismatch, about 2.6 mV rms a unit pair against a 2.2 mV LSB, and
* carries stepped 11 to 14 mV or the wrong way (doc/failures.md, slicer).
* Weighed: (1) switch count: 46 selectors and the sign pair, 96 PMOS and 6 inverters, 35
*   transistors more than the switched units (the lane's CPU goes with transistor count: +70 a
*   bit, about 4 %); a one-hot tap decoder needs more; an R-2R ladder needs fewer, but its code-
*   dependent current loads the string's kOhm taps by millivolts (a step error that is not
*   monotonic); a segmented string needs buffers whose offsets break monotonicity; a shorting-
*   switch ladder puts switch resistance into the steps. (2) settling under kickback: gp and gn
*   carry 96 fF each behind the tree (5 or 6 PMOS in series): the kick of one
*   decision is held by the caps and returns in precharge; a code change moves gp and gn in
*   opposite directions, so the string's centre, which the OTA senses, hardly moves (figures
*   below). (3) gain over corners: a resistor ratio and a finger count; what is left is c's error
*   (-2.9 mV at slow, +0.5 mV at fast: the OTA's gain, about 22, against its mirror's unequal
*   drains) and the gates' kicked CM; the LSB spans 1.945-1.979 mV over the corners. (4) power:
*   7.5 uA in the string instead of 25 uA in the old rails' ladder. (5) code 0: both gates on one
*   node, so no systematic offset; the pair's mismatch adds about 3.7 mV rms to the raw offset
*   (estimate: the old unit's 2.6 mV rms a unit pair at 1/10, scaled to 2 units at 1/5).
*   The pair is 2 fingers, not 4: a 4-finger pair (5 mV string steps) drew 40 % of the main pair's
*   current from xp/xn in common mode, and at slow +-2 mV no longer resolved in the 470 ps of
*   evaluation (errors 5 of 10, scratch run); with 2 fingers t_cq_2mv is 453 ps at slow (455 ps
*   with the old trim at code 0, where its units were off). The gates swing +-160 mV at m = 31;
*   the even codes 8, 16, 24 lie on a line through code 0 within 0.4 % (typ, scratch).
* Known defect (open): for odd m the hi tap is half a step further out than the lo tap, so the
* gates' CM sits s/2 = 5 mV above c and the aux gm, which follows its CM, is 1.7 % higher: odd
* codes carry 1.7 % more trim, a DNL that alternates with t0 and grows with m to about +-0.5 LSB
* at m = 31 (smallest step 0.88 mV in the mismatch scan below). Monotonic still; the cure is a
* string of half steps with two 32-leaf trees (CM on c at every code, 32 PMOS more).
* Other ways weighed earlier: a capacitor DAC on the integrating nodes or current injection gives
* an offset that scales with overdrive or 1/gm (+-20-30 % over corners); rails from a vdd divider
* put the aux CM 40 mV off the input CM at slow and fast (LSB -16 % / +17 %). No switch touches inp
* or inn (DR-8).
*
* Own bias: the trim reference (CM sense, OTA with a two-diode bias, string) is inside; the
* StrongARM needs none beyond the clock.
*
* Figures (benches/slicer.sp; signoff sim signoff/ashwire.toml slicer --corner X, schematic,
* 2026-12-20; CM 0.8 V, 12 fF on q and qb, no mismatch):
*   figure                                 typ        slow       fast
*   t_cq_ps, +-20 mV, ck 50 % to q 50 %      194        269        143     (budget 300 at slow)
*   t_settle_ps, to within 10 % of the rail  242        338        178
*   t_cq_2mv_ps, +-2 mV                      281        453        201     (ck high 500 ps)
*   errors_small, +-2 mV, 10 decisions       0          0          0
*   offset0_mv, code 0, no mismatch          0.00       -0.03      0.00
*   trim_step1_mv, code 0 to +1              1.99       1.99       1.98
*   trim_lsb_mv, (range_pos - range_neg)/62  1.969      1.945      1.979   (budget <= 2)
*   trim_range_pos_mv / trim_range_neg_mv    +-61.04    +-60.31    +-61.36  (budget >= +-60)
*   power_uw, 1 GHz, toggling data, with ref 134        120        155
*   cin_ff of inp, evaluation / precharge    17.4/13.7  16.9/13.5  18.0/13.9
*   (the trim before this one: t_cq 198/272/148 ps, power 159/141/184 uW, cin 17.5/17.0/18.1 fF)
* Scratch runs (ngspice on this netlist with the kit's corner or mismatch sections, 2026-12-20,
* not in signoff):
*   Trim scan, all 63 codes, the cell alone, typ mismatch draw (seed 1), 500 MHz clock: every step
*   positive, 0.88 to 2.92 mV; code 0 -8.24 mV, -0 -8.26 mV; mean LSB 1.951 mV. Seed 2: steps 1.01
*   to 2.91 mV, code 0 -6.96 mV, -0 -6.99 mV, mean LSB 2.014 mV (mismatch moves a sample's trim
*   gain by a few %). Both: DNL within +-0.55 LSB, the t0 pattern of the known defect above.
*   Code change (typ, 1 GHz, +-10 mV data): the tree's gates swing 1.2 V and kick the string
*   through the switches' capacitance: c dips 100 mV for about 0.4 ns when every bit changes
*   (+15 -> +16) and rises 33 mV when t0 changes; the OTA then holds c up to 4.5 mV off the CM for
*   about 40 ns.
*   String centre against the sensed CM (operating point): slow (1.14 V) -1.6, -2.0, -3.0, -8.8,
*   -33 mV at a CM of 0.70, 0.75, 0.80, 0.85, 0.90 V (the top tap, c + 160 mV, needs about 0.13 V
*   under vdd); fast (1.26 V) +0.7 to +0.1 mV over the same CMs. rx_front's out sits about 0.37 V
*   under vdd (its header: 0.76-0.90 V over the range). A 20 mV step of the CM: c within 2 mV
*   after 290 ns with 48 % overshoot (fast), 500 ns without overshoot (slow).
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
XM11 xp ck xn vdd sg13_lv_pmos w=0.5u l=0.13u         ; equalises xp and xn in precharge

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

* ---- trim: one auxiliary pair, always on, on the main tail; its gates gp/gn on two taps of one
* resistor string, chosen by the code ----
XAp xp gp tail vss sg13_lv_nmos w=1u l=0.13u ng=2     ; 2 fingers of XM1's 0.5 um: gm_aux/gm_main = 2/10 at every corner
XAn xn gn tail vss sg13_lv_nmos w=1u l=0.13u ng=2     ; matched to XAp
XCgp gp vss cap_cmim w=8u l=8u                        ; 96 fF: holds gp through the StrongARM's kickback (behind 5-6 PMOS of the tree)
XCgn gn vss cap_cmim w=8u l=8u                        ; as XCgp
* sign: t5 = 0 puts the high tap (hi) on gn, raising the threshold; t5 = 1 puts it on gp
Xsp gp lo hi t5 t5b vdd slicer_m2                     ; gp = t5 ? hi : lo
Xsn gn hi lo t5 t5b vdd slicer_m2                     ; gn = t5 ? lo : hi
* hi = u(a), a = m/2 rounded up = {t4..t1} + t0 (17 taps: c, u1..u16); lo = l(b), b = {t4..t1}
* (16 taps: c, l1..l15); hi - lo = m segments. Leaves of the hi tree pick u(k) or u(k+1) by t0.
Xh00 h00 c u1 t0 t0b vdd slicer_m2                    ; hi tree, t0 level: h0k = t0 ? u(k+1) : u(k)
Xh01 h01 u1 u2 t0 t0b vdd slicer_m2
Xh02 h02 u2 u3 t0 t0b vdd slicer_m2
Xh03 h03 u3 u4 t0 t0b vdd slicer_m2
Xh04 h04 u4 u5 t0 t0b vdd slicer_m2
Xh05 h05 u5 u6 t0 t0b vdd slicer_m2
Xh06 h06 u6 u7 t0 t0b vdd slicer_m2
Xh07 h07 u7 u8 t0 t0b vdd slicer_m2
Xh08 h08 u8 u9 t0 t0b vdd slicer_m2
Xh09 h09 u9 u10 t0 t0b vdd slicer_m2
Xh010 h010 u10 u11 t0 t0b vdd slicer_m2
Xh011 h011 u11 u12 t0 t0b vdd slicer_m2
Xh012 h012 u12 u13 t0 t0b vdd slicer_m2
Xh013 h013 u13 u14 t0 t0b vdd slicer_m2
Xh014 h014 u14 u15 t0 t0b vdd slicer_m2
Xh015 h015 u15 u16 t0 t0b vdd slicer_m2
Xh10 h10 h00 h01 t1 t1b vdd slicer_m2                 ; hi tree, t1 level
Xh11 h11 h02 h03 t1 t1b vdd slicer_m2
Xh12 h12 h04 h05 t1 t1b vdd slicer_m2
Xh13 h13 h06 h07 t1 t1b vdd slicer_m2
Xh14 h14 h08 h09 t1 t1b vdd slicer_m2
Xh15 h15 h010 h011 t1 t1b vdd slicer_m2
Xh16 h16 h012 h013 t1 t1b vdd slicer_m2
Xh17 h17 h014 h015 t1 t1b vdd slicer_m2
Xh20 h20 h10 h11 t2 t2b vdd slicer_m2                 ; hi tree, t2 level
Xh21 h21 h12 h13 t2 t2b vdd slicer_m2
Xh22 h22 h14 h15 t2 t2b vdd slicer_m2
Xh23 h23 h16 h17 t2 t2b vdd slicer_m2
Xh30 h30 h20 h21 t3 t3b vdd slicer_m2                 ; hi tree, t3 level
Xh31 h31 h22 h23 t3 t3b vdd slicer_m2
Xh4 hi h30 h31 t4 t4b vdd slicer_m2                   ; hi tree, t4 level
Xo10 o10 c l1 t1 t1b vdd slicer_m2                    ; lo tree, t1 level: l(0) is c
Xo11 o11 l2 l3 t1 t1b vdd slicer_m2
Xo12 o12 l4 l5 t1 t1b vdd slicer_m2
Xo13 o13 l6 l7 t1 t1b vdd slicer_m2
Xo14 o14 l8 l9 t1 t1b vdd slicer_m2
Xo15 o15 l10 l11 t1 t1b vdd slicer_m2
Xo16 o16 l12 l13 t1 t1b vdd slicer_m2
Xo17 o17 l14 l15 t1 t1b vdd slicer_m2
Xo20 o20 o10 o11 t2 t2b vdd slicer_m2                 ; lo tree, t2 level
Xo21 o21 o12 o13 t2 t2b vdd slicer_m2
Xo22 o22 o14 o15 t2 t2b vdd slicer_m2
Xo23 o23 o16 o17 t2 t2b vdd slicer_m2
Xo30 o30 o20 o21 t3 t3b vdd slicer_m2                 ; lo tree, t3 level
Xo31 o31 o22 o23 t3 t3b vdd slicer_m2
Xo4 lo o30 o31 t4 t4b vdd slicer_m2                   ; lo tree, t4 level
Xi0 t0 t0b vdd vss slicer_inv                         ; complements of the code bits for the trees
Xi1 t1 t1b vdd vss slicer_inv
Xi2 t2 t2b vdd vss slicer_inv
Xi3 t3 t3b vdd vss slicer_inv
Xi4 t4 t4b vdd vss slicer_inv
Xi5 t5 t5b vdd vss slicer_inv

* ---- trim reference: input CM sense, OTA, string ----
XRcp inp cms vss rppd w=0.5u l=196u                   ; 100 kOhm: senses the CM, carries only the OTA's gate current; 1.3 % load on rx_front's 2.6 kOhm
XRcn inn cms vss rppd w=0.5u l=196u                   ; matched to XRcp
XCcms cms vss cap_cmim w=5u l=5u                      ; 37 fF: filters the sensed CM (2 ns)
XMB1 nb nb vdd vdd sg13_lv_pmos w=0.5u l=2u           ; bias: PMOS diode over NMOS diode, ~3 uA; the OTA needs no precise current
XMB3 nb nb vss vss sg13_lv_nmos w=1u l=1u             ; bias NMOS diode, mirrored 1:1 into the OTA tail
XMT  ot nb vss vss sg13_lv_nmos w=1u l=1u             ; OTA tail
XMA  oa c ot vss sg13_lv_nmos w=0.5u l=4u             ; OTA input (string centre); long: its Vgs puts ot at 0.3 V so XMBb stays saturated (gain 20-40)
XMBb ob cms ot vss sg13_lv_nmos w=0.5u l=4u           ; OTA input (sensed CM), matched to XMA
XMLa oa oa vdd vdd sg13_lv_pmos w=2u l=2u             ; OTA mirror load
XMLb ob oa vdd vdd sg13_lv_pmos w=2u l=2u             ; OTA mirror load, output ob
XCc  vdd ob vdd vdd sg13_lv_pmos w=12u l=12u          ; ~1 pF MOS capacitor: dominant pole at ob
XMPL u16 ob vdd vdd sg13_lv_pmos w=10u l=2u           ; feeds the string, 7.5 uA at c = 0.8 V; W/L 5 x XMLb's at about 5 x its current, so ob sits near oa
* string: 16 segments above c, 15 below, each 4 units U (0.5 x 10 um) in parallel; below l15 16
* units of 1.015 U in series: s/c = 1/(15 + 4 x 16 x 1.015) = 1/79.9
XRu1 c u1 vss rppd w=0.5u l=10u m=4                   ; segment U/4
XRu2 u1 u2 vss rppd w=0.5u l=10u m=4
XRu3 u2 u3 vss rppd w=0.5u l=10u m=4
XRu4 u3 u4 vss rppd w=0.5u l=10u m=4
XRu5 u4 u5 vss rppd w=0.5u l=10u m=4
XRu6 u5 u6 vss rppd w=0.5u l=10u m=4
XRu7 u6 u7 vss rppd w=0.5u l=10u m=4
XRu8 u7 u8 vss rppd w=0.5u l=10u m=4
XRu9 u8 u9 vss rppd w=0.5u l=10u m=4
XRu10 u9 u10 vss rppd w=0.5u l=10u m=4
XRu11 u10 u11 vss rppd w=0.5u l=10u m=4
XRu12 u11 u12 vss rppd w=0.5u l=10u m=4
XRu13 u12 u13 vss rppd w=0.5u l=10u m=4
XRu14 u13 u14 vss rppd w=0.5u l=10u m=4
XRu15 u14 u15 vss rppd w=0.5u l=10u m=4
XRu16 u15 u16 vss rppd w=0.5u l=10u m=4
XRl1 c l1 vss rppd w=0.5u l=10u m=4
XRl2 l1 l2 vss rppd w=0.5u l=10u m=4
XRl3 l2 l3 vss rppd w=0.5u l=10u m=4
XRl4 l3 l4 vss rppd w=0.5u l=10u m=4
XRl5 l4 l5 vss rppd w=0.5u l=10u m=4
XRl6 l5 l6 vss rppd w=0.5u l=10u m=4
XRl7 l6 l7 vss rppd w=0.5u l=10u m=4
XRl8 l7 l8 vss rppd w=0.5u l=10u m=4
XRl9 l8 l9 vss rppd w=0.5u l=10u m=4
XRl10 l9 l10 vss rppd w=0.5u l=10u m=4
XRl11 l10 l11 vss rppd w=0.5u l=10u m=4
XRl12 l11 l12 vss rppd w=0.5u l=10u m=4
XRl13 l12 l13 vss rppd w=0.5u l=10u m=4
XRl14 l13 l14 vss rppd w=0.5u l=10u m=4
XRl15 l14 l15 vss rppd w=0.5u l=10u m=4
XRb1 l15 b1 vss rppd w=0.5u l=10.15u                  ; bottom: 16 units of 1.015 U in series (10.15 um: centres the LSB over the corners)
XRb2 b1 b2 vss rppd w=0.5u l=10.15u
XRb3 b2 b3 vss rppd w=0.5u l=10.15u
XRb4 b3 b4 vss rppd w=0.5u l=10.15u
XRb5 b4 b5 vss rppd w=0.5u l=10.15u
XRb6 b5 b6 vss rppd w=0.5u l=10.15u
XRb7 b6 b7 vss rppd w=0.5u l=10.15u
XRb8 b7 b8 vss rppd w=0.5u l=10.15u
XRb9 b8 b9 vss rppd w=0.5u l=10.15u
XRb10 b9 b10 vss rppd w=0.5u l=10.15u
XRb11 b10 b11 vss rppd w=0.5u l=10.15u
XRb12 b11 b12 vss rppd w=0.5u l=10.15u
XRb13 b12 b13 vss rppd w=0.5u l=10.15u
XRb14 b13 b14 vss rppd w=0.5u l=10.15u
XRb15 b14 b15 vss rppd w=0.5u l=10.15u
XRb16 b15 vss vss rppd w=0.5u l=10.15u
XCs1 u16 vss cap_cmim w=4u l=4u                       ; 24 fF on the string's top (the loop's node), centre and foot
XCs2 c vss cap_cmim w=4u l=4u
XCs3 l15 vss cap_cmim w=4u l=4u

* ---- wire-load estimates ----
Cw_tail tail vss 2f  ; wire-load estimate
Cw_xp   xp vss 2f    ; wire-load estimate
Cw_xn   xn vss 2f    ; wire-load estimate
Cw_sp   sp vss 2f    ; wire-load estimate
Cw_sn   sn vss 2f    ; wire-load estimate
Cw_s    s vss 2f     ; wire-load estimate
Cw_r    r vss 2f     ; wire-load estimate
Cw_gp   gp vss 2f    ; wire-load estimate (aux gate)
Cw_gn   gn vss 2f    ; wire-load estimate (aux gate)
.ends slicer

* inverter y = !a (static code logic)
.subckt slicer_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.3u l=0.13u            ; static logic, small
XP y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u           ; static logic, small
.ends slicer_inv

* 2:1 selector of the trim trees: y = s ? a1 : a0, PMOS only (every tap sits 0.55-1.0 V, where a PMOS
* with its gate at 0 conducts; an NMOS with its gate at vdd would not)
.subckt slicer_m2 y a0 a1 s sb vdd
XP0 y s a0 vdd sg13_lv_pmos w=1u l=0.13u              ; on when s = 0; carries no DC current, so its resistance only slows settling
XP1 y sb a1 vdd sg13_lv_pmos w=1u l=0.13u             ; on when s = 1
.ends slicer_m2
