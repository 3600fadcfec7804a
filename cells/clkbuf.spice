* clkbuf: forwarded-clock buffer of the ashwire slice (one for all 16 bits)
*
* Ports: in ck0 ck180 ck250 vdd vss
*   in     the clock lane's rx_front out: 1 GHz near-sine, +-100..250 mV about an unknown
*          common mode of 0.65..1.0 V, about 1 mV/ps at its crossings.
*   ck0    full CMOS, rises a fixed delay after each rising crossing of in through its own mean.
*   ck180  full CMOS, rises a fixed delay after each falling crossing of in through its own mean
*          (the same delay as ck0's, by symmetry of the two halves), so ck180 rises 500 ps after ck0.
*   ck250  ck0 divided by 4 (RX word clock), rises a fixed delay after a ck0 rising edge; the phase
*          of the division is arbitrary but fixed from power-up (no reset; every state of the
*          2-bit Johnson counter lies on its cycle, so it can't stick).
*   Each of ck0 and ck180 drives about 330 fF (850 um of spine plus 16 deskew inputs), ck250 about
*   50 fF; those loads sit in the lane, not here.
*
* How it works (DR-12, self-reference):
*   in reaches gate gA through Cc; Rb1 returns gA to vb. The reference gate gB sits at vb through
*   an equal R and C, so gA - gB = in minus its RC mean, tau = Rb*(Cc + Cx + Cgs) about 2.2 ns
*   (a 1 GHz pattern has nothing below 1 GHz to lose; the high-pass only advances both crossings
*   by about 12 ps alike). The common mode of in and the offsets of the driver and the receiver's
*   replica don't reach the crossings, and the pair's gates sit at vb = 0.77 vdd whatever in's
*   common mode. Stage 1 (NMOS pair, rppd loads) compares them; Cx from gA to the tail node
*   supplies the tail's capacitive current, so the single-ended drive puts little common mode on
*   o1. Stage 1b, a second fully differential pair, rejects what is left. Two identical
*   mirror-loaded converters with swapped inputs give c0 and c1; three inverters each make ck0 and
*   ck180, with a cross-coupled pair at x2a/x2b. ck0's rising edge and ck180's rising edge take
*   mirror-image paths, so their spacing does not depend on rise/fall skew. A duty servo (RC means
*   of ck0 and ck180, a preamp, a correction pair on o1n/o1p, and a second pair behind a 2.7 ns
*   low-pass that doubles the gain at low frequency) trims the random offsets.
*   Clock detector: with in idle the servo alone would flip the comparator and run as a relay
*   oscillator. A small pump on each phase holds a node low while that phase toggles near 1 GHz;
*   unless one does, the servo's correction tails are cut and c0 and c1 are pulled low, so both
*   phases rest high. The servo therefore starts only once a phase runs on the comparator alone.
*   Bias: Iref from an rppd resistor into a 4u/1u diode (about 56 uA at typ); every tail mirrors
*   it at L = 1 um; rppd loads track Rref, so swings hold over corners. The bench feeds only vdd,
*   vss and in.

.subckt clkbuf in ck0 ck180 ck250 vdd vss
* ---- bias ----
XRref vdd nref vss rppd w=0.5u l=23u               ; 12 kOhm: Iref = (vdd - Vgs)/R, about 56 uA at typ
XMNref nref nref vss vss sg13_lv_nmos w=4u l=1u    ; unit diode 4u/1u: low Vov; every tail is a ratio of it at L = 1 um
XRv1 vdd vb vss rppd w=0.5u l=12u                  ; 6.2 kOhm } vb = 0.77 vdd: tail headroom at slow
XRv2 vb vss vss rppd w=0.5u l=40u                  ; 21 kOhm  } (s1 about 0.29 V), 44 uA
XCvb vb vss cap_cmim w=8u l=8u                     ; 96 fF: holds vb against the gates' kickback
Cw_nref nref vss 2f ; wire-load estimate
Cw_vb vb vss 2f ; wire-load estimate
* ---- self-reference: gA - gB = in minus its RC mean ----
XCc gA in cap_cmim w=16.3u l=16.3u                 ; 400 fF coupling, bottom plate on in; 0.85 of in reaches gA
XRb1 gA vb vss rppd w=0.5u l=8.5u                  ; 4.4 kOhm: tau 2.2 ns with Cc + Cx + Cgs, corner 73 MHz; the
*                                                    start-up step of in's mean dies twice as fast (settle_ns)
XRb2 gB vb vss rppd w=0.5u l=8.5u                  ; equal R: vb's own wander reaches gA and gB alike
XCd gB vss cap_cmim w=17.5u l=17.5u                ; 460 fF = Cc + Cx: equal time constant on gB
Cw_gA gA vss 2f ; wire-load estimate
Cw_gB gB vss 2f ; wire-load estimate
* ---- stage 1: NMOS pair, rppd loads ----
XM1 o1n gA s1 vss sg13_lv_nmos w=12u l=0.4u ng=4   ; 4.8 um2: sigma(dVt) about 2.5 mV; gm/Id about 12
XM2 o1p gB s1 vss sg13_lv_nmos w=12u l=0.4u ng=4   ; matched to XM1
XCx gA s1 cap_cmim w=6.3u l=6.3u                   ; 60 fF: feeds the tail node's capacitive current from the moving gate
XMt1 s1 nref vss vss sg13_lv_nmos w=32u l=1u ng=8  ; 8 x Iref = 450 uA tail
XRL1 vdd o1n vss rppd w=2u l=11.5u                 ; 1.5 kOhm: 0.67 V full differential swing, pole about 60 ps
XRL2 vdd o1p vss rppd w=2u l=11.5u                 ; matched to XRL1
Cw_s1 s1 vss 2f ; wire-load estimate
Cw_o1n o1n vss 2f ; wire-load estimate
Cw_o1p o1p vss 2f ; wire-load estimate
* ---- stage 1b: fully differential pair, rejects stage 1's common-mode ripple ----
XM3 o2n o1p s2 vss sg13_lv_nmos w=6u l=0.3u ng=2   ; 1.8 um2: its offset is divided by stage 1's gain (about 3)
XM4 o2p o1n s2 vss sg13_lv_nmos w=6u l=0.3u ng=2   ; matched to XM3
XMt2 s2 nref vss vss sg13_lv_nmos w=24u l=1u ng=6  ; 6 x Iref = 335 uA tail
XRL3 vdd o2n vss rppd w=2u l=15.4u                 ; 2 kOhm: 0.67 V full differential swing into the converters
XRL4 vdd o2p vss rppd w=2u l=15.4u                 ; matched to XRL3
Cw_s2 s2 vss 2f ; wire-load estimate
Cw_o2n o2n vss 2f ; wire-load estimate
Cw_o2p o2p vss 2f ; wire-load estimate
* ---- converters: two identical mirror-loaded pairs with swapped inputs ----
* conv a: c0 high while o2n > o2p, i.e. while in is low
XMa1 da o2n sa vss sg13_lv_nmos w=6u l=0.13u ng=2  ; 6u: switches fully on +-0.3 V
XMa2 c0 o2p sa vss sg13_lv_nmos w=6u l=0.13u ng=2      ; matched to XMa1
XMa3 da da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; mirror diode
XMa4 c0 da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; mirror output: c0 swings near rail to rail
XMat sa nref vss vss sg13_lv_nmos w=24u l=1u ng=6  ; 6 x Iref = 335 uA: c0 slews about 11 mV/ps
* conv b: c1 high while o2p > o2n, i.e. while in is high
XMb1 db o2p sb vss sg13_lv_nmos w=6u l=0.13u ng=2      ; conv b is a copy of conv a: XMa1
XMb2 c1 o2n sb vss sg13_lv_nmos w=6u l=0.13u ng=2      ; as XMa2
XMb3 db db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; as XMa3
XMb4 c1 db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      ; as XMa4
XMbt sb nref vss vss sg13_lv_nmos w=24u l=1u ng=6      ; as XMat
Cw_sa sa vss 2f ; wire-load estimate
Cw_sb sb vss 2f ; wire-load estimate
Cw_da da vss 2f ; wire-load estimate
Cw_db db vss 2f ; wire-load estimate
Cw_c0 c0 vss 2f ; wire-load estimate
Cw_c1 c1 vss 2f ; wire-load estimate
* ---- CMOS chains: c0 (high while in low) -> three inversions -> ck0 rises with in ----
XIa1 x1a c0 vdd vss clkbuf_inv wn=1.5u wp=6u           ; light load on the converter; wp = 4 wn trips it above c0's
*                                                        balanced level (0.47-0.59 V), so with no clock x1a sits at its
*                                                        rail and the servo's DC loop is open: the clock lane's operating
*                                                        point then converges at fast (doc/failures.md, clkbuf)
XIb1 x1b c1 vdd vss clkbuf_inv wn=1.5u wp=6u           ; as XIa1
XIa2 x2a x1a vdd vss clkbuf_inv wn=6u wp=12u nf=3      ; fan-out 4
XIb2 x2b x1b vdd vss clkbuf_inv wn=6u wp=12u nf=3      ; as XIa2
XKa x2b x2a vdd vss clkbuf_inv wn=4u wp=8u             ; cross-coupled pair, 2/3 of the drivers: x2a and x2b switch
XKb x2a x2b vdd vss clkbuf_inv wn=4u wp=8u             ; together, averaging the two chains' delays
XIa3 ck0 x2a vdd vss clkbuf_inv wn=24u wp=48u nf=12    ; 330 fF in about 65 ps 20-80 % at slow; 4u fingers
XIb3 ck180 x2b vdd vss clkbuf_inv wn=24u wp=48u nf=12  ; as XIa3
Cw_x1a x1a vss 2f ; wire-load estimate
Cw_x1b x1b vss 2f ; wire-load estimate
Cw_x2a x2a vss 2f ; wire-load estimate
Cw_x2b x2b vss 2f ; wire-load estimate
* ---- duty servo: trims the pair's offset so that ck0 and ck180 spend equal time high ----
* An offset x (ps) at the comparison moves ck0's rise and ck180's fall one way and ck0's fall and
* ck180's rise the other, so mean(ck0) - mean(ck180) = 2 vdd x / 1 ns (2.4 mV per ps). Delay
* mismatch after the comparison moves both edges of a phase alike and leaves that difference at
* zero, so the servo answers only to offsets; the cross-coupled pair at x2a/x2b averages the two
* chains' delays. Loop gain of the fast path about 1.2 at typ (scratch: a 20 ps offset is left at
* 9 ps) and about 3.3 at slow with +-90 mV in (scratch: 144 ps open, 34 ps closed); a higher gain of
* the fast path rang for 30 ns at slow with +-100 mV in, so the slow path adds gain below its band.
XRs0 ck0 ls0 vss rppd w=0.5u l=5.75u               ; 3 kOhm } tau 0.9 ns: settles from its idle rail
XRs1 ck180 ls1 vss rppd w=0.5u l=5.75u             ; 3 kOhm } level well inside 20 ns
XCs0 ls0 vss cap_cmim w=14u l=14u                  ; 294 fF
XCs1 ls1 vss cap_cmim w=14u l=14u                  ; 294 fF
XMp0 pa ls0 sp vss sg13_lv_nmos w=8u l=2u ng=2     ; 16 um2: sigma(dVt) 1.4 mV, 0.6 ps of spacing
XMp1 pb ls1 sp vss sg13_lv_nmos w=8u l=2u ng=2     ; matched to XMp0; weak inversion
XMpt sp nref vss vss sg13_lv_nmos w=1.5u l=1u      ; 0.375 x Iref = 21 uA
XRp0 vdd pa vss rppd w=0.5u l=44u                  ; 23 kOhm: preamp gain about 3; more rings at slow with +-100 mV in
XRp1 vdd pb vss rppd w=0.5u l=44u                  ; matched to XRp0
XCp0 pa vss cap_cmim w=5u l=5u                     ; 38 fF: second pole about 1.5 ns, keeps the 1 GHz ripple off o1
XCp1 pb vss cap_cmim w=5u l=5u                         ; matched to XCp0
XMc0 o1p pb sc vss sg13_lv_nmos w=8u l=1u          ; correction pair: steers up to 28 uA between o1n and o1p
XMc1 o1n pa sc vss sg13_lv_nmos w=8u l=1u          ; range +-42 mV at o1, about +-50 ps of spacing
XMct sc nref tc vss sg13_lv_nmos w=2u l=1u         ; 0.5 x Iref = 28 uA; through XMgc
Cw_ls0 ls0 vss 2f ; wire-load estimate
Cw_ls1 ls1 vss 2f ; wire-load estimate
Cw_sp sp vss 2f ; wire-load estimate
Cw_pa pa vss 2f ; wire-load estimate
Cw_pb pb vss 2f ; wire-load estimate
Cw_sc sc vss 2f ; wire-load estimate
* slow path (DR-12): doubles the servo's gain below about 60 MHz, where the pair's offset sits, and
* adds little at the fast loop's crossover (about 200 MHz at slow), so the loop rings no more
XRf0 pa fa vss rppd w=0.5u l=19u                   ; 10 kOhm } tau 2.7 ns: a longer one left the path saturated
XRf1 pb fb vss rppd w=0.5u l=19u                   ; 10 kOhm } from power-up for 10 ns (settle_ns 27 at slow)
XCf0 fa vss cap_cmim w=13u l=13u                   ; 254 fF
XCf1 fb vss cap_cmim w=13u l=13u                   ; 254 fF
XMs0 o1p fb ss vss sg13_lv_nmos w=8u l=1u          ; second correction pair, a copy of XMc0/XMc1: another +-42 mV at o1
XMs1 o1n fa ss vss sg13_lv_nmos w=8u l=1u          ; as XMs0
XMst ss nref ts vss sg13_lv_nmos w=2u l=1u         ; 0.5 x Iref = 28 uA, as XMct; through XMgs
Cw_fa fa vss 2f ; wire-load estimate
Cw_fb fb vss 2f ; wire-load estimate
Cw_ss ss vss 2f ; wire-load estimate
* ---- ck250: 2-bit Johnson counter on ck0 (00 10 11 01: all four states on the cycle) ----
XF1 q2b q1 q1b ck0 ck180 vdd vss clkbuf_dff            ; loads ck0 and ck180 alike (two n and two p gates each)
XF2 q1 q2 q2b ck0 ck180 vdd vss clkbuf_dff             ; as XF1
XIw1 w1 q2 vdd vss clkbuf_inv wn=1u wp=2u              ; small: loads q2 lightly
XIw2 ck250 w1 vdd vss clkbuf_inv wn=3u wp=6u           ; 50 fF load
Cw_q1 q1 vss 2f ; wire-load estimate
Cw_q1b q1b vss 2f ; wire-load estimate
Cw_q2 q2 vss 2f ; wire-load estimate
Cw_q2b q2b vss 2f ; wire-load estimate
Cw_w1 w1 vss 2f ; wire-load estimate
* ---- clock detector: opens the servo unless a phase toggles at about 1 GHz ----
* With no clock the servo would close through the comparator: its correction alone flips one
* phase, the RC means swing, and the phases toggle at about 0.2 GHz for as long as in is idle. Each
* rising edge of a phase takes the charge of a small capacitor off that phase's det node and a
* current source refills it, so det sits near 0.3 V at 1 GHz and rises once that phase slows or
* stops. act cuts both correction tails unless one det is low: the phases then rest at the
* comparator's own offset, and the servo's DC loop stays open. One det a phase, because a large
* offset with the servo cut can leave one phase still.
XMua deta ck0 ua vss sg13_lv_nmos w=1u l=0.13u         ; pump a: Cua onto deta while ck0 is high
XIua ua_n ck0 vdd vss clkbuf_inv wn=0.5u wp=1u         ; ck0's complement at the rails, also where the chain rests off them
XMva ua ua_n vss vss sg13_lv_nmos w=1u l=0.13u         ; empties Cua while ck0 is low, also in a 0.2 ns pulse
XCua ua vss cap_cmim w=2.6u l=2.6u                     ; 10 fF: at 1 GHz it draws 10 uA per V of deta
XMub detb ck180 ub vss sg13_lv_nmos w=1u l=0.13u       ; pump b on ck180, as pump a: both phases carry equal loads
XIub ub_n ck180 vdd vss clkbuf_inv wn=0.5u wp=1u       ; as XIua
XMvb ub ub_n vss vss sg13_lv_nmos w=1u l=0.13u         ; as XMva
XCub ub vss cap_cmim w=2.6u l=2.6u                     ; as XCua
XMin nd nref vss vss sg13_lv_nmos w=0.5u l=2u          ; refill reference, about 3.3 uA
XMip nd nd vdd vdd sg13_lv_pmos w=1u l=1u              ; PMOS mirror diode
XMoa deta nd vdd vdd sg13_lv_pmos w=1u l=1u            ; refill: deta near 0.33 V at 1 GHz, above the NAND's trip below about 0.5 GHz
XMob detb nd vdd vdd sg13_lv_pmos w=1u l=1u            ; as XMoa
XCda deta vss cap_cmim w=1.8u l=1.8u                   ; 5 fF: halves deta's ripple; it still rises past the trip about 1 ns after the last edge
XCdb detb vss cap_cmim w=1.8u l=1.8u                   ; as XCda
XMa1 act deta vdd vdd sg13_lv_pmos w=1u l=0.13u        ; act = deta NAND detb: high while either phase runs
XMa2 act detb vdd vdd sg13_lv_pmos w=1u l=0.13u        ; parallel pull-up
XMa3 act deta am vss sg13_lv_nmos w=1u l=0.13u         ; series pull-down
XMa4 am detb vss vss sg13_lv_nmos w=1u l=0.13u         ; series pull-down
XMgc tc act vss vss sg13_lv_nmos w=4u l=0.13u          ; cuts the fast correction tail
XMgs ts act vss vss sg13_lv_nmos w=4u l=0.13u          ; cuts the slow correction tail
XIact actn act vdd vss clkbuf_inv wn=0.5u wp=1u        ; actn high while no phase runs
XMqa c0 actn vss vss sg13_lv_nmos w=0.5u l=1u          ; about 50 uA pulls c0 below the first inverter's trip while the
*                                                        clock is away: with the servo cut, an offset could leave c0 at
*                                                        the trip, and the chain then drifted and toggled; a running
*                                                        clock swings the converters' 335 uA past it
XMqb c1 actn vss vss sg13_lv_nmos w=0.5u l=1u          ; as XMqa: both phases rest high
Cw_deta deta vss 2f ; wire-load estimate
Cw_detb detb vss 2f ; wire-load estimate
Cw_act act vss 2f ; wire-load estimate
Cw_am am vss 2f ; wire-load estimate
Cw_tc tc vss 2f ; wire-load estimate
Cw_ts ts vss 2f ; wire-load estimate
Cw_nd nd vss 2f ; wire-load estimate
Cw_actn actn vss 2f ; wire-load estimate
Cw_ua_n ua_n vss 2f ; wire-load estimate
Cw_ub_n ub_n vss 2f ; wire-load estimate
.ends clkbuf

* inverter, thin-oxide, minimum length; nf fingers of w/nf each
.subckt clkbuf_inv y a vdd vss wn=1u wp=2u nf=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={nf}   ; wp = 2 wn: trip point near vdd/2
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={nf}    ; twice the NMOS width, for the PMOS's lower mobility
.ends clkbuf_inv

* static master-slave D flip-flop, takes d on the rising edge of c (cb its complement)
.subckt clkbuf_dff d q qb c cb vdd vss
XTm1 d m cb c vdd vss clkbuf_tg                       ; master open while c is low
XIm1 mb m vdd vss clkbuf_inv wn=0.5u wp=1u             ; minimum: latch node
XIm2 mf mb vdd vss clkbuf_inv wn=0.3u wp=0.6u         ; weak feedback, gated off while the master is open
XTm2 mf m c cb vdd vss clkbuf_tg                       ; closes the master's loop while c is high
XTs1 mb s c cb vdd vss clkbuf_tg                      ; slave open while c is high
XIs1 q s vdd vss clkbuf_inv wn=0.5u wp=1u              ; as XIm1
XIs2 sf q vdd vss clkbuf_inv wn=0.3u wp=0.6u           ; weak feedback, as XIm2
XTs2 sf s cb c vdd vss clkbuf_tg                       ; gated off while the slave is open
XIq qb q vdd vss clkbuf_inv wn=0.5u wp=1u              ; minimum: qb feeds one flip-flop input at most
Cw_m m vss 2f ; wire-load estimate
Cw_mb mb vss 2f ; wire-load estimate
Cw_mf mf vss 2f ; wire-load estimate
Cw_s s vss 2f ; wire-load estimate
Cw_sf sf vss 2f ; wire-load estimate
.ends clkbuf_dff

* transmission gate: conducts a-b while gn is high and gp low
.subckt clkbuf_tg a b gn gp vdd vss
XMN a gn b vss sg13_lv_nmos w=0.5u l=0.13u            ; minimum: latch nodes only
XMP a gp b vdd sg13_lv_pmos w=1u l=0.13u               ; twice the NMOS, as in the inverters
.ends clkbuf_tg
