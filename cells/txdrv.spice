* txdrv: push-pull current-steering line driver of the ashwire data slice (IHP SG13G2, 1.2 V).
*
* Ports:  din idle pad vdd vss
*   din   CMOS data from ser8 (full swing). din = 1 steers +I/2 into pad, din = 0 draws I/2 out of pad.
*   idle  CMOS level. idle = 1 steers both halves into their dummies: no net pad current (the state
*         the offset calibration runs in). Static; changes while the link is quiet.
*   pad   line output. Its DC level is set by the receiver's RGC input: 0.240 V (ff, 125 C, 1.14 V) to
*         0.381 V (ss, -40 C, 1.26 V) over the range, 0.315 V at typ (rx_front of this build through
*         the 3 mm channel, benches/txdrv_rx.sp, 2026-12-20).
*
* Topology. A PMOS source (MPS/MPC) and an NMOS sink (MNS/MNC) of I/2 = 0.2 mA, each steered by a pair of
* full-swing switches to pad or to a dummy rail (P dummy to vss, N dummy to vdd). One rppd reference
* loop sets I = Vgs(MR1)/RR = 25 uA (MR1 at about 30 uA/um, where its Vgs follows rppd over the corners).
* Both output halves copy one NMOS unit, MNd, at the same drain voltage:
*   - N half: MNS = 8 x MNd. Its cascode MNC is a regulated cascode: booster B1 holds nk at nkr, the
*     drain of MNd, so MNS copies MNd at equal Vds whatever the pad voltage (the kit's short NMOS loses
*     about 1.7 %/10 mV of Vds in weak inversion; a plain cascode let the sink fall 7 % at pad 0.28 V).
*   - P half: an N copy of MNd (MNdp, its Vds held at nkr by booster B3) feeds a cascoded P diode
*     (MPo/MPCo); MPS/MPC = 8 x that diode. The P devices keep L = 1 um (MPS), where DIBL is small.
*   - Boosters B1, B2, B3 are one replicated cell (PMOS follower, degenerated NMOS common source, PMOS
*     load); B2 holds MNd's own cascode, so nkr, nk and nkp sit at the same level by construction.
*   - B1 is slow (0.34 pF on vcno): it holds the mean of nk over the pad and dummy states at nkr. The
*     dummy (a follower from vdd) puts sn near its pad-state level at typ; at ff, -40 C, 1.26 V it
*     sits about 0.1 V higher and a pattern of 5 % stays in the N current (table below, PRBS). No
*     dummy width suits every corner (scratch runs: 1.3 um fits typ, 0.8 um fits fast, 2 um slow).
*   - The booster level (nk, nkr, nkp: 0.04 V ff cold to 0.083 V ss hot) is set low so that MNC stays
*     saturated down to pad 0.23 V: at 0.14 V it went into triode below pad 0.3 V, pad saw nk's
*     capacitance (|Z| 1.43 kOhm at slow) and the sink lost 5 % at pad 0.23 V.
*     A version that let B1 see nk only in the pad state (input mux, output switch) was tried and
*     dropped: its output floated between pad states and its DC operating point was undefined.
* Switching: pad switches one gate from din (fast edge); dummy switches two gates from din, so the
* arriving half makes before its dummy breaks. The leaving P half breaks before its dummy makes: sp
* rises about 0.2 V for 30 to 40 ps and the P dummy takes it back; no current from it reaches pad.
* Start-up. Two replica detectors on the loop, each a copy of a loop device against a fraction of the
* loop's P current: st (MR1 replica at x vs 0.5 I) pulls vcp down through MK3 while the loop current is
* low; st2 (MR3 replica at ra vs 0.7 I) charges the compensation capacitor through MS1 until ra can
* carry the current. The P output biases are tied to their loop twins (vbpo-vbp, vcpo-vcp) only while
* the kick is on (stk): held longer, the output diode with its capacitors and MPS's gate hung on the
* loop's fast vbp/vcp nodes, and their release at about 15 ns rang the loop (x 10 % high at 20 ns,
* tt, 125 C, 1.26 V, scratch run). su stays high about 10 ns after st falls and ties vcno and vcnp to
* vcnr, so they start near their level. su2 stays high for twice su's delay after st falls and,
* while high, joins a second booster B1x to nk and vcno (4 units of a switched copy of the booster
* cell; input and output through switches, bias from vbp only while su2, follower grounded once su2
* falls): B1 alone (2 units on 0.34 pF) took about 12 ns a time constant to bring vcno the last 70 to
* 90 mV after the ties released (scratch runs at 125 C), and the sink, at Vds = nk = 40 to 83 mV,
* follows nk closely (about 1.4 % a mV if its current is taken as proportional to Vds). With B1x the
* N loop is about three times faster until su2 falls; then B1 holds vcno alone.
* In steady state both detectors sit at 0.1 to 0.3 V (their replica device carries more than the
* fraction), the kicks and ties are off, B1x is cut from nk and vcno with its bias at vdd and its
* follower grounded, and no start-up device carries current (supply and both currents as before the
* start-up booster to 0.03 % at tt 27 C, ss and ff at -40 and 125 C, scratch DC runs).
*
* Helper gates (names prefixed txdrv_). Fingers are at most 5 um (the design-failure notes: wide single
* fingers lose current in the kit's PSP model).
.subckt txdrv_inv a y vdd vss wn=0.5u wp=1u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}
.ends
.subckt txdrv_nand2 a b y vdd vss wn=1u wp=1u
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}
XMN1 y a m vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}
XMN2 m b vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}
.ends
.subckt txdrv_nor2 a b y vdd vss wn=1u wp=1u
XMP1 m a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}
XMP2 y b m vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}
.ends
* Booster cell (one unit, about 6 uA): holds its input node in at its own level (Vgs(MB) + I*RB -
* Vsg(MF): 0.04 to 0.083 V over the corners) by driving the gate out of the cascode above that node.
* Every booster of txdrv is n copies of this unit, so all of them regulate to the same level.
.subckt txdrv_boost in out vbp vdd vss n=1
XMFS lf vbp vdd vdd sg13_lv_pmos w=1.25u l=1u m={n}        ; follower bias, about 3 uA
XMF vss in lf lf sg13_lv_pmos w=2.5u l=0.5u m={n}          ; PMOS follower: lifts in (0.1-0.2 V) to the NMOS gate
XMB out lf bs vss sg13_lv_nmos w=1u l=0.5u m={n}           ; common source, gain about 20 with its load
XRB bs vss vss rppd w=0.5u l=18u m={n}                     ; 9.6 kOhm: sets the level (I*RB about 0.06 V; nk 0.04-0.083 V): MNC saturated at pad 0.23 V
XMBL out vbp vdd vdd sg13_lv_pmos w=2.5u l=1u m={n}        ; load, about 6 uA from the loop's P bias
.ends

* Switched booster: the booster cell with one more device, MD, which grounds the follower's output lf
* while off = 1, so the common source is off hard whatever its output and input do (its bias is cut
* outside). Used only for the start-up booster B1x; while on (off = 0) it is the booster cell.
.subckt txdrv_boost_sw in out vbp off vdd vss n=1
XMFS lf vbp vdd vdd sg13_lv_pmos w=1.25u l=1u m={n}        ; follower bias, about 3 uA a unit (sizes as txdrv_boost)
XMF vss in lf lf sg13_lv_pmos w=2.5u l=0.5u m={n}          ; PMOS follower: lifts in to the NMOS gate, as in B1
XMB out lf bs vss sg13_lv_nmos w=1u l=0.5u m={n}           ; common source; the same level as B1, so joining vcno moves no DC point
XRB bs vss vss rppd w=0.5u l=18u m={n}                     ; 9.6 kOhm a unit, as B1's RB
XMBL out vbp vdd vdd sg13_lv_pmos w=2.5u l=1u m={n}        ; load from the loop's P bias (vbpx: at vdd, off, in mission mode)
XMD lf off vss vss sg13_lv_nmos w=0.3u l=0.13u m={n}        ; off: lf to vss, MB cut (lf floated up at ss, 125 C and MB drew 40 uA)
.ends

.subckt txdrv din idle pad vdd vss
* ---- reference loop: I = Vgs(MR1)/RR = 25 uA. MR1 senses x, MR3 inverts, the P diode and MR2 close it.
XMR1 ra x vss vss sg13_lv_nmos w=0.8u l=0.5u         ; 30 uA/um: Vgs/RR stays within 2 % over the corners
XMRP1 r1k vbp vdd vdd sg13_lv_pmos w=5u l=0.5u       ; loop P unit (25 uA) loading MR1; L 0.5: small gate, fast vbp pole
XMRP1C ra vcp r1k vdd sg13_lv_pmos w=5u l=0.5u       ; its cascode
XMR3 vcp ra vss vss sg13_lv_nmos w=2u l=0.5u         ; inverting stage driving the P diode
XMPd pkr vbp vdd vdd sg13_lv_pmos w=5u l=0.5u        ; P diode of the loop (self-biased cascode)
XMPCr vbp vcp pkr vdd sg13_lv_pmos w=5u l=0.5u       ; its cascode
XRp vbp vcp vss rppd w=0.5u l=12u                    ; 6.5 kOhm: I*Rp = 0.16 V cascode margin
XMR2 r2k vbp vdd vdd sg13_lv_pmos w=5u l=0.5u        ; P copy feeding RR
XMR2C x vcp r2k vdd sg13_lv_pmos w=5u l=0.5u         ; its cascode
XRR x vss vss rppd w=0.5u l=47.8u                    ; 24.5 kOhm: sets I = Vgs(MR1)/RR = 25 uA
* compensation at ra to ground with a series zero: phase margin 55-77 deg, 32-100 MHz over the
* corners (scratch .ac loop-gain runs); a Miller capacitor across MR1 left 30 deg and a 3 dB gain margin
XRz ra cmz vss rppd w=1u l=3u                        ; about 0.9 kOhm: zero near 190 MHz
XCm cmz vss cap_cmim w=25u l=25u                     ; 0.94 pF
* ---- start-up (see the header): two replica detectors, a kick on vcp, a charge pump on ra, ties
XCst st vdd cap_cmim w=4u l=4u                       ; 24 fF: st rises with the supply ramp
XMS2 st vss vdd vdd sg13_lv_pmos w=0.15u l=10u       ; weak pull-up, under 1 uA: a dead loop reads as starting
XMS3 st x vss vss sg13_lv_nmos w=0.8u l=0.5u         ; replica of MR1 at x: carries I when the loop is at I
XMS4 st vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u       ; 0.5 I: st falls once x reaches Vgs(MR1) at half the current
Xstk1 st stkb vdd vss txdrv_inv wn=0.5u wp=1u        ; two inverters: the ties and su's delay are fully on or off
Xstk2 stkb stk vdd vss txdrv_inv wn=0.5u wp=1u
XMK3 vcp st vss vss sg13_lv_nmos w=4.8u l=0.13u      ; kick: pulls the P diode on while st is high. Gate on st itself, not on
*                                                      stk: behind two inverters its DC loop gain near 100 left ngspice no
*                                                      operating point with several drivers on a line (ss, -40 C, 1.14 V);
*                                                      4.8 um keeps the start-up time with the softer gate drive
XCst2 st2 vdd cap_cmim w=4u l=4u                     ; 24 fF: st2 rises with the supply ramp
XMS5 st2 ra vss vss sg13_lv_nmos w=2u l=0.5u         ; replica of MR3 at ra
XMS6 st2 vbp vdd vdd sg13_lv_pmos w=3.5u l=0.5u      ; 0.7 I: st2 falls once ra can carry 0.7 of the P current
Xst1 st2 stb vdd vss txdrv_inv wn=0.5u wp=1u
XMS1 ra stb vdd vdd sg13_lv_pmos w=1u l=0.13u        ; charges Cm (about 200 uA) while st2 is high
XRsd stkb stld vss rppd w=0.5u l=200u                ; 104 kOhm with Csd: su falls about 10 ns after st (B2 has settled)
XCsd stld vss cap_cmim w=8u l=8u                     ; 96 fF
Xsl2 stld su vdd vss txdrv_inv wn=0.5u wp=1u
Xsl3 su sub vdd vss txdrv_inv wn=0.5u wp=1u
XT1n vbp stk vbpo vss sg13_lv_nmos w=1u l=0.13u      ; ties while the kick is on (stk): vbpo to vbp
XT1p vbp stkb vbpo vdd sg13_lv_pmos w=1u l=0.13u
XT2n vcp stk vcpo vss sg13_lv_nmos w=1u l=0.13u      ; vcpo to vcp
XT2p vcp stkb vcpo vdd sg13_lv_pmos w=1u l=0.13u
XT3n vcnr su vcno vss sg13_lv_nmos w=1u l=0.13u      ; vcno to vcnr
XT3p vcnr sub vcno vdd sg13_lv_pmos w=1u l=0.13u
XT4n vcnr su vcnp vss sg13_lv_nmos w=1u l=0.13u      ; vcnp to vcnr
XT4p vcnr sub vcnp vdd sg13_lv_pmos w=1u l=0.13u
XRsd2 stkb stld2 vss rppd w=0.5u l=400u              ; 208 kOhm with Csd2, twice Rsd: su2 falls about twice as long after st as su
XCsd2 stld2 vss cap_cmim w=8u l=8u                   ; 96 fF
Xsl4 stld2 su2 vdd vss txdrv_inv wn=0.5u wp=1u
Xsl5 su2 su2b vdd vss txdrv_inv wn=0.5u wp=1u
XT7n nk su2 nkx vss sg13_lv_nmos w=0.5u l=0.13u      ; B1x sees nk only while su2: its gates do not load nk (pad's |Z|) in mission mode
XT7p nk su2b nkx vdd sg13_lv_pmos w=0.5u l=0.13u
XB1x nkx vcnx vbpx su2b vdd vss txdrv_boost_sw n=4  ; start-up booster: 4 units with B1's 2 make the N loop 3x faster
XT5n vcnx su2 vcno vss sg13_lv_nmos w=1u l=0.13u     ; joins B1x to vcno while su2; NMOS only: off at Vgs = -vcno once vcnx is at vdd
XT5u vcnx su2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; vcnx to vdd once su2 falls: a transmission gate here, vcnx near vss, took 0.02 % off the N current at ff, 125 C
XT6n vbp su2 vbpx vss sg13_lv_nmos w=0.5u l=0.13u    ; B1x's bias from vbp while su2 (gates only, no current from the loop)
XT6p vbp su2b vbpx vdd sg13_lv_pmos w=0.5u l=0.13u
XT6u vbpx su2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; B1x's bias at vdd once su2 falls: B1x draws no current in mission mode
* ---- N reference: a loop P copy into MNd through a regulated cascode (B2 holds nkr at the booster level)
XMRP3 r3k vbp vdd vdd sg13_lv_pmos w=5u l=0.5u       ; loop P unit, 25 uA
XMRP3C vbn vcp r3k vdd sg13_lv_pmos w=5u l=0.5u      ; its cascode
XMNCr vbn vcnr nkr vss sg13_lv_nmos w=3u l=0.5u      ; 1/8 of MNC: all three cascodes at one density, so the boosters' outputs sit alike
XMNd nkr vbn vss vss sg13_lv_nmos w=5u l=1u          ; THE unit: MNS is 8 of it, MNdp is 1 of it
XCbn vbn vss cap_cmim w=3u l=3u                      ; 14 fF: vbn is a diode node; more slows the start
XB2 nkr vcnr vbp vdd vss txdrv_boost n=2             ; 2 units: it also precharges vcno and vcnp at start-up
XCcn vcnr vss cap_cmim w=2u l=2u                     ; 6 fF
* ---- P output bias: an N copy of MNd feeds a cascoded P diode (same structure as the loop's P diode)
XMNdp nkp vbn vss vss sg13_lv_nmos w=5u l=1u         ; copy of MNd
XMNCp vcpo vcnp nkp vss sg13_lv_nmos w=3u l=0.5u     ; its cascode (1/8 of MNC); vcpo follows vdd: a plain cascode moved P 1.7 %/0.12 V
XB3 nkp vcnp vbp vdd vss txdrv_boost n=1             ; holds nkp at nkr's level
XCcnp vcnp vss cap_cmim w=2u l=2u                    ; 6 fF
XRpo vbpo vcpo vss rppd w=0.5u l=8u                  ; 4.4 kOhm: I*Rpo = 0.11 V; 0.16 V left MNCp 0.13 V of Vds at 1.14 V
XMPCo vbpo vcpo pko vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; unit of MPC (MPC is 8 of these)
XMPo pko vbpo vdd vdd sg13_lv_pmos w=10u l=1u ng=2   ; unit of MPS (MPS is 8 of these), moderate inversion
XCbp vbpo vdd cap_cmim w=10u l=10u                   ; 0.15 pF: with the diode, tau about 3 ns
XCcp vcpo vdd cap_cmim w=10u l=10u                   ; 0.15 pF
* ---- output current sources
XMPS pk vbpo vdd vdd sg13_lv_pmos w=80u l=1u ng=16   ; I/2 = 0.2 mA, 8x MPo
XMPC sp vcpo pk vdd sg13_lv_pmos w=80u l=0.5u ng=16  ; cascode
XMNS nk vbn vss vss sg13_lv_nmos w=40u l=1u ng=8     ; I/2 = 0.2 mA, 8x MNd, weak inversion (low Vdsat)
XMNC sn vcno nk vss sg13_lv_nmos w=24u l=0.5u ng=6   ; regulated cascode (B1); 24 um: its drain is on pad in the N state (|Z| at 1 GHz)
XB1 nk vcno vbp vdd vss txdrv_boost n=2              ; 2 units on 0.34 pF: about 10 ns, it averages the two states
XCo1 vcno vss cap_cmim w=10.6u l=10.6u               ; 0.17 pF, and 0.17 pF to vdd: 1 pF halved the pattern but took 40 ns to start (slow)
XCo2 vcno vdd cap_cmim w=10.6u l=10.6u               ; half to vdd: vcno starts near vdd/2, near its level
* ---- steering switches (gates full swing)
XMPP pad gpo sp vdd sg13_lv_pmos w=25u l=0.13u ng=5  ; saturated: sp = its Vsg (about 0.65 V) in both states
XMPDUM vss gpx sp vdd sg13_lv_pmos w=15u l=0.13u ng=3 ; dummy, saturated: sized so sp is the same in both states
XMNP pad gno sn vss sg13_lv_nmos w=8u l=0.13u ng=2   ; N pad switch in triode: 30-40 mV drop; wider loads pad (|Z| at 1 GHz)
XMNDUM vdd gnx sn vss sg13_lv_nmos w=2u l=0.13u      ; dummy, saturated: sn about the pad-state sn at pad 0.37 V
* ---- predriver: pad switches one gate from din, dummies two gates (make-before-break on the arriving half)
Xgpo din idleb gpo vdd vss txdrv_nand2 wn=6u wp=3u   ; fast fall turns the P pad switch on
Xgno din idle gno vdd vss txdrv_nor2 wn=2u wp=14u    ; fast rise turns the N pad switch on; 14 um pull-up: fall settles 7-28 ps sooner
Xi1 din dinb vdd vss txdrv_inv wn=3u wp=6u           ; drives both dummy gates
Xi2 idle idleb vdd vss txdrv_inv wn=0.5u wp=1u       ; static
Xgpx dinb idle gpx vdd vss txdrv_nor2 wn=3u wp=12u   ; P dummy: on when din = 0 or idle
Xgnx dinb idleb gnx vdd vss txdrv_nand2 wn=3u wp=5u  ; N dummy: on when din = 1 or idle
* ---- wire-load estimates, 2 fF a net
Cw_sp sp vss 2f ; wire-load estimate
Cw_sn sn vss 2f ; wire-load estimate
Cw_pk pk vss 2f ; wire-load estimate
Cw_nk nk vss 2f ; wire-load estimate
Cw_gpo gpo vss 2f ; wire-load estimate
Cw_gpx gpx vss 2f ; wire-load estimate
Cw_gno gno vss 2f ; wire-load estimate
Cw_gnx gnx vss 2f ; wire-load estimate
Cw_dinb dinb vss 2f ; wire-load estimate
Cw_idleb idleb vss 2f ; wire-load estimate
Cw_vbn vbn vss 2f ; wire-load estimate
Cw_vcno vcno vss 2f ; wire-load estimate
Cw_vbpo vbpo vss 2f ; wire-load estimate
Cw_vcpo vcpo vss 2f ; wire-load estimate
.ends
