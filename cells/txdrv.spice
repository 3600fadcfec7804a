* txdrv: push-pull current-steering line driver of the ashwire data slice (IHP SG13G2, 1.2 V).
*
* Ports:  din idle pad vdd vss
*   din   CMOS data from ser8 (full swing). din = 1 steers +I/2 into pad, din = 0 draws I/2 out of pad.
*         Input capacitance about 35 fF (typ, 1 GHz AC); ser8's output stage is sized for it.
*   idle  CMOS level. idle = 1 steers both halves into their dummies: no net pad current (the state
*         the offset calibration runs in). Static; changes while the link is quiet.
*   pad   line output, DC level set by the receiver's RGC input (0.35 .. 0.75 V).
* Structure: a PMOS source and an NMOS sink of I/2 = 0.2 mA each, each cascoded, each steered by a pair
* of full-swing switches to pad or to a dummy rail (P dummy to vss, N dummy to vdd). Both halves copy one
* reference current I = Vgs(MR1)/RR set by an rppd resistor (MR1 runs at about 30 uA/um, where its Vgs
* follows rppd over the corners); every mirror is cascoded with a replica of its drain voltage, so P
* and N match. The pad switches are one gate from din (fast edge); the dummy switches are two gates
* from din, so the arriving half makes before its dummy breaks. The leaving half breaks before its
* dummy makes: for 30 to 40 ps after a falling din edge (P half) its source has no path and charges
* sp by about 0.2 V, which the dummy then takes back; no current from it reaches pad, and over PRBS7
* the pad current shows no pattern dependence (below). Making the leaving half overlap as well was
* tried (slower pad-switch turn-off): sp still rose 0.16 V and settling grew by 10 to 26 ps.
* Measured, bench txdrv (benches/txdrv.sp), signoff sim on this schematic, 2026-12-19,
* pad held at 0.5 V unless stated; t_settle into 50 Ohm + 150 fF to 0.5 V:
*                          typ      slow     fast
*   i_pos_ua (din = 1)     200.99   202.05   203.71
*   i_neg_ua (din = 0)    -201.59  -201.63  -204.77
*   imbalance_pct            0.30     0.21     0.52   (limit 2)
*   i_idle_ua             7.5e-06  1.6e-03  1.7e-05
*   zout_kohm at 1 GHz       3.02     3.32     2.68   (aim >= 2; smallest of din = 1, 0, idle)
*   i_var_pct 0.35..0.75 V   1.33     3.09     1.18   (worst of the two currents)
*   t_d50 rise / fall ps    77.6/80.2 91.2/92.4 67.4/70.8 (din 50 % to zero crossing of the current)
*   t_settle_ps (90 %)     108.3    122.8     98.6   (aim ~100: above it at typ and slow)
*   power_uw (PRBS7 bits)  547.7    514.2    591.2   (0.27 pJ/bit at typ)
* Over 127 bits of PRBS7 at 2 Gb/s (scratch run, same load) the current at the end of each bit stays
* within 1 uA of its DC value at every corner: the driver adds no pattern-dependent current.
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

.subckt txdrv din idle pad vdd vss
* ---- reference loop: I = Vgs(MR1)/RR = 25 uA. MR1 senses x, MR3 inverts, the P diode and MR2 close the loop.
XMR1 ra x vss vss sg13_lv_nmos w=0.8u l=0.5u        ; 30 uA/um: Vgs/RR stays within 2 % over the corners
XMRP1 r1k vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2   ; unit P copy (25 uA) loading MR1
XMRP1C ra vcp r1k vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; its cascode
XMR3 vcp ra vss vss sg13_lv_nmos w=2u l=0.5u         ; inverting stage driving the P diode
* P reference: self-biased cascoded diode; vcp = vbp - I*Rp puts the source devices at Vds of about 0.17 V
XMPd pkr vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2    ; unit of the P source (MPS is 8 of these)
XMPCr vbp vcp pkr vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; unit of the P cascode (MPC is 8 of these)
XRp vbp vcp vss rppd w=0.5u l=12u                    ; 6.5 kOhm: I*Rp = 0.16 V cascode margin
XMR2 r2k vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2    ; unit P copy feeding RR
XMR2C x vcp r2k vdd sg13_lv_pmos w=10u l=0.5u ng=2   ; its cascode
XRR x vss vss rppd w=0.5u l=47.8u                    ; 24.5 kOhm: sets I = Vgs(MR1)/RR = 25 uA
* loop compensation: Miller capacitor across MR1 with a nulling resistor (about 50 deg margin)
XCm ra cmz cap_cmim w=28u l=28u                      ; 1.2 pF
XRz cmz x vss rppd w=0.5u l=15u                      ; 8 kOhm, about 1/gm(MR1): moves the zero away
* start-up: st is high while vbn is low and pulls ra up until the loop conducts
XMS1 vdd st ra vss sg13_lv_nmos w=0.3u l=0.13u       ; small injector, off once running
XMS2 st vss vdd vdd sg13_lv_pmos w=0.15u l=10u       ; weak pull-up, under 1 uA
XMS3 st vbn vss vss sg13_lv_nmos w=4u l=0.13u        ; wins over MS2 once vbn is up
* N reference: cascoded P copy into a self-biased cascoded NMOS diode, vcn = vbn + I*Rn
XMRP3 r3k vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2   ; unit P copy (25 uA) for the N side
XMRP3C vcn vcp r3k vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; its cascode keeps its Vds equal to MPd's
XRn vcn vbn vss rppd w=0.5u l=12u                    ; 6.5 kOhm: cascode margin as on the P side
XMNCr vbn vcn nkr vss sg13_lv_nmos w=5u l=0.5u       ; unit of the N cascode (MNC is 8 of these)
XMNd nkr vbn vss vss sg13_lv_nmos w=5u l=1u          ; unit of the N sink (MNS is 8 of these)
XCbn vbn vss cap_cmim w=30u l=30u                    ; 1.35 pF: holds vbn through switching kicks
XCcn vcn vss cap_cmim w=30u l=30u                    ; 1.35 pF
* output P biases: RC-filtered copies of the loop nodes, so the decoupling stays out of the loop
XRfp vbp vbpo vss rppd w=0.5u l=40u                  ; 20 kOhm, no DC current
XRfc vcp vcpo vss rppd w=0.5u l=40u                  ; 20 kOhm, no DC current
XCbp vdd vbpo cap_cmim w=30u l=30u                   ; 1.35 pF to vdd
XCcp vdd vcpo cap_cmim w=30u l=30u                   ; 1.35 pF to vdd
* ---- output current sources with cascodes
XMPS pk vbpo vdd vdd sg13_lv_pmos w=80u l=1u ng=16   ; I/2 = 0.2 mA, 8x MPd, moderate inversion
XMPC sp vcpo pk vdd sg13_lv_pmos w=80u l=0.5u ng=16  ; cascode: pad from 0.35 to 0.75 V moves I/2 under 3 %
XMNS nk vbn vss vss sg13_lv_nmos w=40u l=1u ng=8     ; I/2 = 0.2 mA, 8x MNd, weak inversion (low Vdsat)
XMNC sn vcn nk vss sg13_lv_nmos w=40u l=0.5u ng=8    ; cascode
* ---- steering switches (gates full swing)
XMPP pad gpo sp vdd sg13_lv_pmos w=25u l=0.13u ng=5  ; Vsg only about sp (0.65 V): wide for a 20 mV drop
XMPDUM vss gpx sp vdd sg13_lv_pmos w=15u l=0.13u ng=3 ; dummy, saturated: sized so sp is the same in both states
XMNP pad gno sn vss sg13_lv_nmos w=8u l=0.13u ng=2   ; N pad switch, 40 mV drop at slow
XMNDUM vdd gnx sn vss sg13_lv_nmos w=4u l=0.13u      ; dummy, saturated: sized so sn matches the pad state
* ---- predriver: pad switches one gate from din, dummies two gates (make-before-break on the arriving half)
Xgpo din idleb gpo vdd vss txdrv_nand2 wn=6u wp=3u   ; fast fall turns the P pad switch on
Xgno din idle gno vdd vss txdrv_nor2 wn=1.5u wp=9u   ; fast rise turns the N pad switch on; balances rise and fall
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
.ends
