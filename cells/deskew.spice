* deskew: two current-mode (CML) clock delay lines, one per slicer clock of a bit
*
* Ports: cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 cko_e cko_o vdd vss
*   cki_e -> cko_e (sck_e), delayed by the 7-bit binary code e6..e0 (e0 the LSB)
*   cki_o -> cko_o (sck_o), delayed by the 7-bit binary code o6..o0
*   Inputs: full-swing 1 GHz CMOS clocks, cki_o the complement of cki_e (ck0 and ck180 from the
*   spine), 40-80 ps edges. Each line takes both: line e compares cki_e with cki_o, line o cki_o
*   with cki_e. About 3.9 fF a clock input (two pair gates and two small nor gates).
*   Outputs: CMOS, non-inverting (a rising input edge gives a rising output edge), sized for
*   30 fF (slicer clock 15 fF + des2to8 clock 5 fF + 10 fF wire, estimates).
*   With both clock inputs low (power-up, a stopped clock) both outputs rest low, so the first
*   rising edge of a line's clock gives a rising output edge.
*   Codes are static levels; change them only while the bit's clocks are low (DR-10). The control
*   lines move in 100-250 ps; an edge in flight when a code changes takes a delay between the old
*   and the new one: change codes by small steps.
*   The delay grows by one step for each code (monotonic by construction, see below).
*
* Why current mode (FL-4): a current-starved CMOS line moved -3.1 ps per mV of its supply (tt,
* code 64), so 10 mV of supply noise moved sampling by 30 to 60 ps against a budget of 15 ps. A
* CML stage's delay is its load resistor times its node capacitance; the supply enters only as
* the common mode of the nodes, not as the drive of a switch. The cost is a steady current of
* about 1.6 mA a line at typ.
*
* Topology (each line):
*   (in, inb) -> input pair -> 16 delay stages -> isolating stage -> mirror-loaded converter
*      -> inverter -> out
*   The input pair compares the two clock phases, so the line's input crossing is the crossing of
*   ck0 and ck180: no threshold of its own, and the spine's edge rate turns into no duty error (an
*   input compared with its own inverted copy did, and at ss the shorter half-pulse shrank to
*   nothing along the line at code 127: doc/failures.md). A pseudo-nmos nor of the two inputs sinks
*   a few uA from p0 only while both are low, so the line then rests in its clock-low state.
*   Every stage is an NMOS pair with rppd loads and a mirrored tail (deskew_stage). The code
*   loads the nodes of stages 1 to 16 with NMOS gate capacitors whose source and drain sit on an
*   active-low control line: control low, the channel forms under the gate (the node sits at
*   0.69 to 1.26 V over the corners) and the unit loads the node; control high, the channel is off
*   and only the overlap remains. Every unit sits on both nodes of its stage, so both edges see it.
*   A unit is 0.15 x 0.99 um of gate; a device of n units is 0.15 x (0.99 n + 0.068) um, the
*   0.068 um making up the two gate-end fringes that n single units would have (scratch charge
*   deck, 2026-12-19).
*   Thermometer group k (k = 0..6, 16 units) switches on when (b6 b5 b4) > k; its 16 units are 4
*   devices of 4 units on four stages 4 apart (t0 and t4 on stages 1 5 9 13, t1 and t5 on 2 6 10
*   14, t2 and t6 on 3 7 11 15, t3 on 4 8 12 16). The binary groups ride on stages 4 8 12 16:
*   c3 (8 units) as 2 units on each, c2 (4) as 1 on each, c1 (2) on 4 and 12, c0 (1) on 8.
*   Spreading a group keeps every stage within 0 to 8 units, so a stage's delay is nearly linear
*   in its own load: with a group on one stage (16 units) the added delay of a unit depended on
*   the neighbouring stage's load and code 48 came out 3.2 ps before code 47 at slow (doc/failures.md).
*   The isolating stage (twice the current at half the resistance) gives the converter the same
*   input edge whatever the load of stage 16. The converter is a mirror-loaded pair; one inverter
*   drives the output, so only two CMOS stages carry the supply into the delay (two converters
*   with swapped inputs and a cross-coupled pair of inverters added a CMOS stage and moved the
*   line more: -6.9 against -4.7 ps per 10 mV, slow, scratch).
*   Bias: a constant-gm reference (I ~ 1/(mu R^2)) feeds a 1.7:1 pmos copy into an nmos diode
*   (vtn); every tail mirrors vtn. Its resistor is 60 % rsil (+3100 ppm/K) and 40 % rppd (+170
*   ppm/K): R rising with temperature offsets most of the mobility's fall, so the tails carry
*   50 / 63 uA at ss 1.14 V, -40 / 125 C, 69 uA at tt 27 C and 102 uA at ff 1.26 V 125 C (op of
*   the copy into 0.6 V, 2026-12-22). At code 127 a stage does not settle within a half period,
*   so its swing, and whether the clock survives 17 stages, follows the tail current: with an
*   all-rppd resistor the cold ss tail fell to 35 uA and the clock died above code 96 (doc/failures.md).
*   Its pmos mirror's W/L of 16 keeps pg at 0.53 V at slow (op, 2026-12-22), so the reference's
*   nmos stays in saturation: with a 16u/4u mirror (pg 0.28 V) the tail current rose 1.95 % for
*   +10 mV at slow and the line moved about twice as much. The cell feeds only from vdd and vss.
*   Start-up: a 1 um start-up pull-down on pg (XMS3) has the reference running about 4 ns after the
*   end of a 2 ns supply ramp at slow (st low by 6 ns, vtn within 0.1 V of its op by 8 ns; clkbuf
*   and this cell from a ramp, ss 1.14 V at 125 and at -40 C, scratch, 2026-12-21). A 64u/4u mirror of the
*   same W/L (and its copies) put about 18 pF on pg and had not started after 12 ns (doc/failures.md).
*   XMS2 must hold st low against XMS1 once running: with XMS1 0.15u/0.5u and XMS2 1u, st sat at
*   0.49 to 0.63 V at -40 C (n1 only 0.57 to 0.60 V), XMS3 sank 4.5 to 8.2 uA from pg and the loop
*   raised every tail by about a third (op, code 64: tail copy 72.0 against 52.7 uA and 4345
*   against 3287 uW at ff, 1.26 V, -40 C; the deskew bench's 4468 uW at fast). XMS1 0.15u/2u and
*   XMS2 2u hold st at 0.02 to 0.04 V at -40 C over ff/tt/ss, 1.14/1.26 V (op, 2026-12-21).
* Supply sensitivity (FL-4) is measured in benches/clkpath.sp; of the line's delay per mV, about
* half comes from the 17 CML stages (the reference's current and the tails) and the rest from the
* converter and the output inverter (scratch deck, ideal clocks, two cells on supplies 10 mV
* apart, slow, 2026-12-20).
*
.subckt deskew cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 cko_e cko_o vdd vss
Xbias pg vdd vss deskew_bias                                   ; one reference for both lines
Xle cki_e cki_o e6 e5 e4 e3 e2 e1 e0 cko_e pg vdd vss deskew_line   ; even line (sck_e)
Xlo cki_o cki_e o6 o5 o4 o3 o2 o1 o0 cko_o pg vdd vss deskew_line   ; odd line (sck_o), identical
.ends deskew

* Constant-gm reference shared by the two lines: I = 2/(beta1 R^2) (1 - 1/sqrt(4))^2, R = R1 + R2.
* pg is the gate of the pmos mirror; each line copies the current into its own bias diode.
.subckt deskew_bias pg vdd vss
XMN1 n1 n1 vss vss sg13_lv_nmos w=2u l=1u ng=1     ; beta1: 1 um gate for square-law-like behaviour
XMN2 pg n1 rs vss sg13_lv_nmos w=2u l=1u ng=1 m=4  ; 4 x beta1: sets the gm ratio of the loop
XR1 rs ra vss rppd w=1u l=6.16u b=0                ; 1.6 kOhm rppd: the flat part of R
XR2 ra vss vss rsil w=0.5u l=171.4u b=0            ; 2.4 kOhm rsil: R grows with temperature, so the current falls less cold
XMP1 n1 pg vdd vdd sg13_lv_pmos w=16u l=1u ng=4    ; 1:1 pmos mirror; W/L 16: pg 0.53 V at slow, XMN2 saturated; 1 um: 1/16 the gate of 64u/4u
XMP2 pg pg vdd vdd sg13_lv_pmos w=16u l=1u ng=4    ; mirror diode, as XMP1
XMS1 st vss vdd vdd sg13_lv_pmos w=0.15u l=2u      ; start-up: pull-up of st, a few uA; 2 um: at 0.5 um XMS2 lost to it at -40 C
XMS2 st n1 vss vss sg13_lv_nmos w=2u l=0.13u       ; start-up: holds st low once n1 is up (st 0.02-0.04 V at -40 C, op)
XMS3 pg st vss vss sg13_lv_nmos w=1u l=0.13u       ; start-up: pulls pg down while the loop is off; 1 um: running within 4 ns at slow
.ends deskew_bias

* One delay line: bias copy, decoder, input pair, 16 loaded stages, isolating stage, converter.
.subckt deskew_line in inb b6 b5 b4 b3 b2 b1 b0 out pg vdd vss
* bias copy: vtn sets every tail
XMPc vtn pg vdd vdd sg13_lv_pmos w=27.2u l=1u ng=8   ; 1.7 x the reference's mirror: 50 uA tails at ss, -40 C
XMNd vtn vtn vss vss sg13_lv_nmos w=2u l=0.5u        ; tail diode, same 2u/0.5u as a stage's tail
XCn vtn vss cap_cmim w=8u l=8u                       ; 96 fF: holds vtn against the tails' gate-drain kicks
* thermometer decoder of b6 b5 b4, active-low outputs: tk = 0 when (b6 b5 b4) > k.
* Pull-downs are wide: with the 60 fF line decoupling below they set a 40-70 ps time constant.
XMN01 t0 b6 vss vss sg13_lv_nmos w=2u l=0.13u  ; t0 = nor(b6,b5,b4)
XMN02 t0 b5 vss vss sg13_lv_nmos w=2u l=0.13u  ; 2 um: ~0.6 kOhm
XMN03 t0 b4 vss vss sg13_lv_nmos w=2u l=0.13u  ; as XMN01
XMP01 y01 b6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; three in series: 1.5 um each
XMP02 y02 b5 y01 vdd sg13_lv_pmos w=1.5u l=0.13u  ; series pull-up: off-state holding only
XMP03 t0 b4 y02 vdd sg13_lv_pmos w=1.5u l=0.13u  ; series pull-up: off-state holding only
XMN11 t1 b6 vss vss sg13_lv_nmos w=2u l=0.13u  ; t1 = nor(b6,b5)
XMN12 t1 b5 vss vss sg13_lv_nmos w=2u l=0.13u  ; as XMN11
XMP11 y11 b6 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; series pull-up, 1 um
XMP12 t1 b5 y11 vdd sg13_lv_pmos w=1u l=0.13u  ; series pull-up, 1 um
XMN21 t2 b5 y21 vss sg13_lv_nmos w=4u l=0.13u  ; t2 = not(b6 | b5 b4): two in series, 4 um each
XMN22 y21 b4 vss vss sg13_lv_nmos w=4u l=0.13u  ; series with XMN21
XMN23 t2 b6 vss vss sg13_lv_nmos w=2u l=0.13u  ; single device: 2 um
XMP21 z2 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up network, 1 um
XMP22 z2 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up network, 1 um
XMP23 t2 b6 z2 vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up network, 1 um
XMN31 t3 b6 vss vss sg13_lv_nmos w=2u l=0.13u  ; t3 = not(b6)
XMP31 t3 b6 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up, 1 um
XMN41 t4 b6 y41 vss sg13_lv_nmos w=4u l=0.13u  ; t4 = not(b6 (b5 | b4))
XMN42 y41 b5 vss vss sg13_lv_nmos w=4u l=0.13u  ; series with XMN41, 4 um
XMN43 y41 b4 vss vss sg13_lv_nmos w=4u l=0.13u  ; series with XMN41, 4 um
XMP41 t4 b6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; pull-up network
XMP42 z4 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up network
XMP43 t4 b4 z4 vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up network
XMN51 t5 b6 y51 vss sg13_lv_nmos w=4u l=0.13u  ; t5 = nand(b6,b5)
XMN52 y51 b5 vss vss sg13_lv_nmos w=4u l=0.13u  ; series with XMN51
XMP51 t5 b6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; parallel pull-ups, 0.5 um
XMP52 t5 b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; parallel pull-ups, 0.5 um
XMN61 t6 b6 y61 vss sg13_lv_nmos w=6u l=0.13u  ; t6 = nand(b6,b5,b4): three in series, 6 um each
XMN62 y61 b5 y62 vss sg13_lv_nmos w=6u l=0.13u  ; series with XMN61, 6 um
XMN63 y62 b4 vss vss sg13_lv_nmos w=6u l=0.13u  ; series with XMN61, 6 um
XMP61 t6 b6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; parallel pull-ups, 0.5 um
XMP62 t6 b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; parallel pull-ups, 0.5 um
XMP63 t6 b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; parallel pull-ups, 0.5 um
* binary bits, active low: ck = 0 when bit k is set; drive scaled to the group
XMN70 c0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; group of 1 unit
XMP70 c0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
XMN71 c1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; group of 2 units
XMP71 c1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
XMN72 c2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; group of 4 units
XMP72 c2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
XMN73 c3 b3 vss vss sg13_lv_nmos w=1u l=0.13u    ; group of 8 units: twice the pull-down
XMP73 c3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
* control-line decoupling: a control line moves in 100-250 ps, and holds against the channel
* charge the units take from the stage nodes on every edge
XCt0 t0 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCt1 t1 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCt2 t2 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCt3 t3 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCt4 t4 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCt5 t5 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCt6 t6 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCc0 c0 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
XCc1 c1 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
XCc2 c2 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
XCc3 c3 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
* input: the pair compares the two clock phases (full-swing drive, no reference needed)
Xs0 in inb p0 n0 vtn vdd vss deskew_stage wp=1u       ; input pair, 1 um: rail-to-rail gates switch the whole tail; keeps cin near 4 fF
* both clocks low (power-up, stopped clock): z high sinks a few uA from p0, so the line rests in
* its clock-low state and the first rising clock edge gives a rising output edge
XMz1 z in vss vss sg13_lv_nmos w=0.15u l=0.13u      ; z = nor(in, inb), pseudo-nmos: minimum gates on the clocks
XMz2 z inb vss vss sg13_lv_nmos w=0.15u l=0.13u     ; as XMz1
XMz3 z vss vdd vdd sg13_lv_pmos w=0.15u l=4u        ; always-on pull-up, about 1 uA: z stays low through a crossing
XMzs p0 z vss vss sg13_lv_nmos w=0.15u l=1u         ; sink on p0 while z is high
Cw_z z vss 2f ; wire-load estimate
* 16 delay stages; code units (deskew_unit, w 0.15 um) on both nodes of a stage
Xs1 p0 n0 p1 n1 vtn vdd vss deskew_stage
Xk1a p1 n1 t0 deskew_unit l=4.028u    ; 4 units of t0
Xk1b p1 n1 t4 deskew_unit l=4.028u    ; 4 units of t4
Xs2 p1 n1 p2 n2 vtn vdd vss deskew_stage
Xk2a p2 n2 t1 deskew_unit l=4.028u    ; 4 units of t1
Xk2b p2 n2 t5 deskew_unit l=4.028u    ; 4 units of t5
Xs3 p2 n2 p3 n3 vtn vdd vss deskew_stage
Xk3a p3 n3 t2 deskew_unit l=4.028u    ; 4 units of t2
Xk3b p3 n3 t6 deskew_unit l=4.028u    ; 4 units of t6
Xs4 p3 n3 p4 n4 vtn vdd vss deskew_stage
Xk4a p4 n4 t3 deskew_unit l=4.028u    ; 4 units of t3
Xk4b p4 n4 c3 deskew_unit l=2.048u    ; 2 units of c3
Xk4c p4 n4 c2 deskew_unit l=1.058u    ; 1 unit of c2
Xk4d p4 n4 c1 deskew_unit l=1.058u    ; 1 unit of c1
Xs5 p4 n4 p5 n5 vtn vdd vss deskew_stage
Xk5a p5 n5 t0 deskew_unit l=4.028u    ; 4 units of t0
Xk5b p5 n5 t4 deskew_unit l=4.028u    ; 4 units of t4
Xs6 p5 n5 p6 n6 vtn vdd vss deskew_stage
Xk6a p6 n6 t1 deskew_unit l=4.028u    ; 4 units of t1
Xk6b p6 n6 t5 deskew_unit l=4.028u    ; 4 units of t5
Xs7 p6 n6 p7 n7 vtn vdd vss deskew_stage
Xk7a p7 n7 t2 deskew_unit l=4.028u    ; 4 units of t2
Xk7b p7 n7 t6 deskew_unit l=4.028u    ; 4 units of t6
Xs8 p7 n7 p8 n8 vtn vdd vss deskew_stage
Xk8a p8 n8 t3 deskew_unit l=4.028u    ; 4 units of t3
Xk8b p8 n8 c3 deskew_unit l=2.048u    ; 2 units of c3
Xk8c p8 n8 c2 deskew_unit l=1.058u    ; 1 unit of c2
Xk8d p8 n8 c0 deskew_unit l=1.058u    ; the single unit of c0
Xs9 p8 n8 p9 n9 vtn vdd vss deskew_stage
Xk9a p9 n9 t0 deskew_unit l=4.028u    ; 4 units of t0
Xk9b p9 n9 t4 deskew_unit l=4.028u    ; 4 units of t4
Xs10 p9 n9 p10 n10 vtn vdd vss deskew_stage
Xk10a p10 n10 t1 deskew_unit l=4.028u ; 4 units of t1
Xk10b p10 n10 t5 deskew_unit l=4.028u ; 4 units of t5
Xs11 p10 n10 p11 n11 vtn vdd vss deskew_stage
Xk11a p11 n11 t2 deskew_unit l=4.028u ; 4 units of t2
Xk11b p11 n11 t6 deskew_unit l=4.028u ; 4 units of t6
Xs12 p11 n11 p12 n12 vtn vdd vss deskew_stage
Xk12a p12 n12 t3 deskew_unit l=4.028u ; 4 units of t3
Xk12b p12 n12 c3 deskew_unit l=2.048u ; 2 units of c3
Xk12c p12 n12 c2 deskew_unit l=1.058u ; 1 unit of c2
Xk12d p12 n12 c1 deskew_unit l=1.058u ; 1 unit of c1
Xs13 p12 n12 p13 n13 vtn vdd vss deskew_stage
Xk13a p13 n13 t0 deskew_unit l=4.028u ; 4 units of t0
Xk13b p13 n13 t4 deskew_unit l=4.028u ; 4 units of t4
Xs14 p13 n13 p14 n14 vtn vdd vss deskew_stage
Xk14a p14 n14 t1 deskew_unit l=4.028u ; 4 units of t1
Xk14b p14 n14 t5 deskew_unit l=4.028u ; 4 units of t5
Xs15 p14 n14 p15 n15 vtn vdd vss deskew_stage
Xk15a p15 n15 t2 deskew_unit l=4.028u ; 4 units of t2
Xk15b p15 n15 t6 deskew_unit l=4.028u ; 4 units of t6
Xs16 p15 n15 p16 n16 vtn vdd vss deskew_stage
Xk16a p16 n16 t3 deskew_unit l=4.028u ; 4 units of t3
Xk16b p16 n16 c3 deskew_unit l=2.048u ; 2 units of c3
Xk16c p16 n16 c2 deskew_unit l=1.058u ; 1 unit of c2
* isolating stage: 2 x the current into half the resistance, same swing, half the time constant
Xs17 p16 n16 p17 n17 vtn vdd vss deskew_stage_iso
* converter: mirror-loaded pair, co falls while p17 is high; one inverter gives out = p17
XMc1 dc n17 sc vss sg13_lv_nmos w=2u l=0.13u        ; 2 um: switches fully on the 0.3-0.45 V swing
XMc2 co p17 sc vss sg13_lv_nmos w=2u l=0.13u        ; matched to XMc1
XMc3 dc dc vdd vdd sg13_lv_pmos w=3u l=0.13u        ; mirror diode
XMc4 co dc vdd vdd sg13_lv_pmos w=3u l=0.13u        ; mirror output: co swings near rail to rail
XMct sc vtn vss vss sg13_lv_nmos w=8u l=0.5u ng=4   ; 4 x a stage tail: about 276 uA at typ, co slews fast into the inverter
Cw_dc dc vss 2f ; wire-load estimate
Cw_co co vss 2f ; wire-load estimate
Cw_sc sc vss 2f ; wire-load estimate
XMo2n out co vss vss sg13_lv_nmos w=3u l=0.13u ng=2  ; 30 fF in about 30 ps
XMo2p out co vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; 2 x nmos width: balanced edges
.ends deskew_line

* Delay stage: NMOS pair, rppd loads, mirrored tail. 69 uA x 6.2 kOhm = 0.43 V of swing a side
* at typ when a stage settles; the delay is R_L times the node capacitance, so it follows rppd and the
* gate capacitors, not vdd. Pair width wp: 1.4 um in the delay stages (3 um pairs cut the delay a
* unit adds: range 832 ps at slow, doc/failures.md), 1 um in the input pair.
.subckt deskew_stage inp inn outp outn vtn vdd vss wp=1.4u
XM1 outn inp s vss sg13_lv_nmos w={wp} l=0.13u   ; 1.4 um: switches the whole tail on the swing
XM2 outp inn s vss sg13_lv_nmos w={wp} l=0.13u   ; matched to XM1
XMt s vtn vss vss sg13_lv_nmos w=2u l=0.5u       ; tail, a copy of the vtn diode: about 69 uA at typ
XR1 vdd outn vss rppd w=0.5u l=12u               ; 6.2 kOhm load
XR2 vdd outp vss rppd w=0.5u l=12u               ; matched to XR1
Cw_s s vss 2f ; wire-load estimate
Cw_p outp vss 2f ; wire-load estimate
Cw_n outn vss 2f ; wire-load estimate
.ends deskew_stage

* Isolating stage: twice the tail at half the load: the same swing, half the time constant
.subckt deskew_stage_iso inp inn outp outn vtn vdd vss
XM1 outn inp s vss sg13_lv_nmos w=2u l=0.13u     ; wider pair for 2 x the current
XM2 outp inn s vss sg13_lv_nmos w=2u l=0.13u     ; matched to XM1
XMt s vtn vss vss sg13_lv_nmos w=4u l=0.5u       ; 2 x the vtn diode: about 138 uA at typ
XR1 vdd outn vss rppd w=0.5u l=6u                ; 3.1 kOhm
XR2 vdd outp vss rppd w=0.5u l=6u                ; matched to XR1
Cw_s s vss 2f ; wire-load estimate
Cw_p outp vss 2f ; wire-load estimate
Cw_n outn vss 2f ; wire-load estimate
.ends deskew_stage_iso

* Code unit pair: an NMOS gate capacitor on each node of a stage, source and drain on the
* active-low control line ctl; w 0.15 um, l = 0.99 um a unit plus 0.068 um of end fringe.
.subckt deskew_unit p n ctl l=1.058u
XKp ctl p ctl vss sg13_lv_nmos w=0.15u l={l}    ; on node p
XKn ctl n ctl vss sg13_lv_nmos w=0.15u l={l}    ; on node n, same size
.ends deskew_unit
