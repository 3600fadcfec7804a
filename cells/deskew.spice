* deskew: two switched-capacitor clock delay lines, one per slicer clock of a bit
*
* Ports: cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 cko_e cko_o vdd vss
*   cki_e -> cko_e (sck_e), delayed by the 7-bit binary code e6..e0 (e0 the LSB)
*   cki_o -> cko_o (sck_o), delayed by the 7-bit binary code o6..o0
*   Inputs: full-swing 1 GHz CMOS clocks (ck0, ck180 from the spine), 40-80 ps edges.
*   Outputs: CMOS, non-inverting (a rising input edge gives a rising output edge), sized for
*   30 fF (slicer clock 15 fF + des2to8 clock 5 fF + 10 fF wire, estimates).
*   Codes are static levels; change them only while the bit's clocks are low (DR-10). The control
*   lines move in 100-250 ps and settle within 1 ns (ss); the edge launched right after a change can
*   come out a few ps off, the following ones are steady. Clock edges already inside the line (the
*   line holds 1.3-3.7 clock periods) take a delay between the old and the new one, so a pulse in
*   flight narrows or widens by up to the delay change of the code step (~200 ps for 16 units at
*   ss): change codes by small steps. The lines are static CMOS: nothing can hang.
*   The delay grows by one step for each code (monotonic by construction, see below).
*
* Topology (each line):
*   in -> inverter (small input capacitance) -> 8 segments -> 3-stage buffer -> out
*   segment = three current-starved inverters: a and b carry the code capacitors, c isolates
*   The code switches MOS-gate capacitors onto nodes a and b of the segments. A code unit is one
*   half-unit capacitor on node a plus an equal one on node b: a and b move in opposite directions
*   on every clock edge, so rising and falling edges see the same added delay (duty kept near 50 %).
*   Each half-unit is an nmos gate capacitor (source/drain on an active-low control line) in
*   parallel with a pmos gate capacitor (source/drain on the active-high copy): the nmos part
*   loads the node above its threshold and the pmos part below it, so the load is about the same
*   for rising and falling swings.
*   Segments p0-p3 and p5-p7 carry the thermometer units of the three upper bits: thermometer
*   segment k (k = 0..6 on p0, p1, p2, p3, p5, p6, p7) carries 16 units and switches on when
*   (b6 b5 b4) > k. Segment p4 carries the four lower bits as binary groups of 1, 2, 4 and 8 units.
*   Groups of 1 and 2 units are 1 and 2 unit devices; groups of 4, 8 and 16 units are 1, 2 and 4
*   devices of a long-gate "quad" device whose switched charge equals four unit devices (0.97 um
*   gate: ratio 1.004 tt, 1.02 ss, 0.99 ff; charge drawn over a 0-to-vdd ramp in a scratch deck,
*   2026-12-19). The isolating inverter
*   gives every segment the same input edge whatever the load of the segment before it, so a
*   thermometer segment adds the same delay as 16 binary units: each code adds one unit.
*   The current-starved inverters take a current from a constant-gm reference (I ~ 1/(mu R^2)),
*   which rises as mobility falls (hot, ss); together with gate capacitors that shrink at ss
*   this holds the step nearly constant over the corners.
*
* Measured with benches/deskew.sp, 2026-12-19 (signoff sim signoff/ashwire.toml deskew --corner C;
* 30 fF on each output; figures of both lines, worst of the two):
*   corner                    typ        slow       fast
*   step_max_ps               11.9       15.4       16.1     (limit 20)
*   step_min_ps                4.5       10.3        4.8     (limit 1: monotonic)
*   range_ps                1244       1446       1175       (limit 200; plan 900)
*   delay0_ps (code 0)      1655       2210       1331
*   delay at code 32/64/96  1967/2281/2597  2575/2938/3303  1629/1924/2221
*   delay at code 127       2899       3656       2506
*   duty_err_pct               0.85       1.18       0.51
*   cin_ff                     2.54       2.40       2.52
*   power_uw (code 64)      1024        882       1145      (typ: 0.51 pJ/bit, both lines)
*   line_diff_ps               0.1        0.6        1.2    (e against o at equal codes)
*   stray_edges                0          0          0
* Drift at a fixed code (scratch deck, tt models, 2026-12-19; not a bench figure): code 64 is
* 2496 / 2281 / 2212 ps at -40 / 27 / 125 C (1.20 V) and 2490 / 2281 / 2112 ps at 1.14 / 1.20 / 1.26 V
* (27 C): about -1.7 ps/K and -3.1 ps/mV. The supply figure also turns supply noise into jitter.
*
.subckt deskew cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 cko_e cko_o vdd vss
Xbias pg vdd vss deskew_bias                                   ; one reference for both lines
Xle cki_e e6 e5 e4 e3 e2 e1 e0 cko_e pg vdd vss deskew_line   ; even line (sck_e)
Xlo cki_o o6 o5 o4 o3 o2 o1 o0 cko_o pg vdd vss deskew_line   ; odd line (sck_o), identical
.ends deskew

* Constant-gm reference shared by the two lines: I = 2/(beta1 R^2) (1 - 1/sqrt(4))^2, about 35 uA.
* pg is the gate of the pmos mirror; each line copies the current into its own bias pair.
.subckt deskew_bias pg vdd vss
XMN1 n1 n1 vss vss sg13_lv_nmos w=2u l=1u ng=1     ; beta1: 1 um gate for square-law-like behaviour
XMN2 pg n1 rs vss sg13_lv_nmos w=2u l=1u ng=1 m=4  ; 4 x beta1: sets the gm ratio of the loop
XR1 rs vss vss rppd w=1u l=15.4u b=0               ; 4 kOhm rppd: 35 uA at gm1 ~ 1/R
XMP1 n1 pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1     ; 1:1 pmos mirror, long gate for output resistance
XMP2 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1     ; mirror diode
XMS1 st vss vdd vdd sg13_lv_pmos w=0.15u l=10u     ; start-up: weak pull-up of st, ~1 uA
XMS2 st n1 vss vss sg13_lv_nmos w=1u l=0.13u       ; start-up: holds st low once n1 is up
XMS3 pg st vss vss sg13_lv_nmos w=0.15u l=1u       ; start-up: pulls pg down while the loop is off
.ends deskew_bias

* One delay line: bias copy, decoder, input buffer, eight segments, output buffer.
.subckt deskew_line in b6 b5 b4 b3 b2 b1 b0 out pg vdd vss
* bias copy: vbn and vbp set the starving currents (3 x 35 uA = 105 uA per inverter)
XMPc vbn pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1      ; 1:1 copy of the reference, 35 uA
XMNd vbn vbn vss vss sg13_lv_nmos w=1u l=0.26u       ; nmos diode, same gate length as the starving nmos
XMNc vbp vbn vss vss sg13_lv_nmos w=1u l=0.26u       ; 35 uA into the pmos diode
XMPd vbp vbp vdd vdd sg13_lv_pmos w=2.4u l=0.26u ng=2 ; pmos diode, same gate length as the starving pmos
XCn vbn vss cap_cmim w=10u l=10u                     ; 150 fF: holds vbn against gate-drain kicks of 24 starving nmos
XCp vdd vbp cap_cmim w=10u l=10u                     ; 150 fF: the same for vbp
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
* active-high copies for the pmos halves: 2 um pull-up, ~60 ps with the 60 fF decoupling
XMNq0 tb0 t0 vss vss sg13_lv_nmos w=1u l=0.13u  ; tb inverter pull-down, 1 um
XMPq0 tb0 t0 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; tb inverter pull-up, 2 um: ~60 ps with 60 fF
XMNq1 tb1 t1 vss vss sg13_lv_nmos w=1u l=0.13u  ; tb inverter pull-down, 1 um
XMPq1 tb1 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; tb inverter pull-up, 2 um: ~60 ps with 60 fF
XMNq2 tb2 t2 vss vss sg13_lv_nmos w=1u l=0.13u  ; tb inverter pull-down, 1 um
XMPq2 tb2 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; tb inverter pull-up, 2 um: ~60 ps with 60 fF
XMNq3 tb3 t3 vss vss sg13_lv_nmos w=1u l=0.13u  ; tb inverter pull-down, 1 um
XMPq3 tb3 t3 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; tb inverter pull-up, 2 um: ~60 ps with 60 fF
XMNq4 tb4 t4 vss vss sg13_lv_nmos w=1u l=0.13u  ; tb inverter pull-down, 1 um
XMPq4 tb4 t4 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; tb inverter pull-up, 2 um: ~60 ps with 60 fF
XMNq5 tb5 t5 vss vss sg13_lv_nmos w=1u l=0.13u  ; tb inverter pull-down, 1 um
XMPq5 tb5 t5 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; tb inverter pull-up, 2 um: ~60 ps with 60 fF
XMNq6 tb6 t6 vss vss sg13_lv_nmos w=1u l=0.13u  ; tb inverter pull-down, 1 um
XMPq6 tb6 t6 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; tb inverter pull-up, 2 um: ~60 ps with 60 fF
* binary bits: ck active low (nmos halves), cbk active high (pmos halves); drive scaled to the group
XMN70 c0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; group of 1 unit
XMP70 c0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
XMN71 c1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; group of 2 units
XMP71 c1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
XMN72 c2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; group of 4 units (one quad device a node)
XMP72 c2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
XMN73 c3 b3 vss vss sg13_lv_nmos w=1u l=0.13u    ; group of 8 units: twice the pull-down
XMP73 c3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pull-up (group off)
XMNr0 cb0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; cb inverter, 0.5 um
XMPr0 cb0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; cb inverter pull-up (group on), 1 um
XMNr1 cb1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; cb inverter, 0.5 um
XMPr1 cb1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; cb inverter pull-up (group on), 1 um
XMNr2 cb2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; cb inverter, 0.5 um
XMPr2 cb2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; cb inverter pull-up (group on), 1 um
XMNr3 cb3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; cb inverter, 0.5 um
XMPr3 cb3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; cb inverter pull-up (group on), 1 um
* control-line decoupling: with the drivers above, a control line moves in 100-250 ps (ss), so
* the channel charge a switching capacitor takes from its node arrives slower than the 105 uA
* starved current can restore it. Faster lines (20-30 ps, no decoupling) swallowed clock pulses
* that were inside the line at a code change (ss, 95->96 and 111->112). The MIM also holds the
* line against the channel charge of the node swings (~4 fC a line and edge, ~60 mV).
XCt0 t0 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCtb0 tb0 vss cap_cmim w=6.3u l=6.3u  ; 60 fF
XCt1 t1 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCtb1 tb1 vss cap_cmim w=6.3u l=6.3u  ; 60 fF
XCt2 t2 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCtb2 tb2 vss cap_cmim w=6.3u l=6.3u  ; 60 fF
XCt3 t3 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCtb3 tb3 vss cap_cmim w=6.3u l=6.3u  ; 60 fF
XCt4 t4 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCtb4 tb4 vss cap_cmim w=6.3u l=6.3u  ; 60 fF
XCt5 t5 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCtb5 tb5 vss cap_cmim w=6.3u l=6.3u  ; 60 fF
XCt6 t6 vss cap_cmim w=6.3u l=6.3u    ; 60 fF
XCtb6 tb6 vss cap_cmim w=6.3u l=6.3u  ; 60 fF
XCc0 c0 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
XCcb0 cb0 vss cap_cmim w=4.5u l=4.5u  ; 30 fF
XCc1 c1 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
XCcb1 cb1 vss cap_cmim w=4.5u l=4.5u  ; 30 fF
XCc2 c2 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
XCcb2 cb2 vss cap_cmim w=4.5u l=4.5u  ; 30 fF
XCc3 c3 vss cap_cmim w=4.5u l=4.5u    ; 30 fF
XCcb3 cb3 vss cap_cmim w=4.5u l=4.5u  ; 30 fF
* input inverter: 0.4/0.8 um keeps the clock input near 2.5 fF and drives one segment input
XMNi1 i2 in vss vss sg13_lv_nmos w=0.4u l=0.13u  ; small: clock input ~2.5 fF
XMPi1 i2 in vdd vdd sg13_lv_pmos w=0.8u l=0.13u  ; 2 x nmos width: balanced edges
* eight segments; p4 carries the binary bits
Xp0 i2 a0 s0 q0 vbn vbp vdd vss deskew_seg  ; segment
Xp1 q0 a1 s1 q1 vbn vbp vdd vss deskew_seg  ; segment
Xp2 q1 a2 s2 q2 vbn vbp vdd vss deskew_seg  ; segment
Xp3 q2 a3 s3 q3 vbn vbp vdd vss deskew_seg  ; segment
Xp4 q3 a4 s4 q4 vbn vbp vdd vss deskew_seg  ; segment
Xp5 q4 a5 s5 q5 vbn vbp vdd vss deskew_seg  ; segment
Xp6 q5 a6 s6 q6 vbn vbp vdd vss deskew_seg  ; segment
Xp7 q6 a7 s7 q7 vbn vbp vdd vss deskew_seg  ; segment
* thermometer units: 16 units a segment = 4 quad devices on node a and 4 on node b, n and p halves
XT0an t0 a0 t0 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT0ap tb0 a0 tb0 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT0bn t0 s0 t0 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT0bp tb0 s0 tb0 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT1an t1 a1 t1 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT1ap tb1 a1 tb1 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT1bn t1 s1 t1 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT1bp tb1 s1 tb1 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT2an t2 a2 t2 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT2ap tb2 a2 tb2 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT2bn t2 s2 t2 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT2bp tb2 s2 tb2 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT3an t3 a3 t3 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT3ap tb3 a3 tb3 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT3bn t3 s3 t3 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT3bp tb3 s3 tb3 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT4an t4 a5 t4 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT4ap tb4 a5 tb4 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT4bn t4 s5 t4 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT4bp tb4 s5 tb4 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT5an t5 a6 t5 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT5ap tb5 a6 tb5 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT5bn t5 s6 t5 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT5bp tb5 s6 tb5 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT6an t6 a7 t6 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT6ap tb6 a7 tb6 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
XT6bn t6 s7 t6 vss sg13_lv_nmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad nmos halves, switched by t (low = on)
XT6bp tb6 s7 tb6 vdd sg13_lv_pmos w=0.15u l=0.97u m=4  ; 16 units: 4 quad pmos halves, switched by tb (high = on)
* binary units on p4: unit device 0.15/0.3 um (0.52 fF switched, n + p, tt)
XB0an c0 a4 c0 vss sg13_lv_nmos w=0.15u l=0.3u m=1    ; 1 unit
XB0ap cb0 a4 cb0 vdd sg13_lv_pmos w=0.15u l=0.3u m=1  ; same group, other node or other half
XB0bn c0 s4 c0 vss sg13_lv_nmos w=0.15u l=0.3u m=1  ; same group, other node or other half
XB0bp cb0 s4 cb0 vdd sg13_lv_pmos w=0.15u l=0.3u m=1  ; same group, other node or other half
XB1an c1 a4 c1 vss sg13_lv_nmos w=0.15u l=0.3u m=2    ; 2 units
XB1ap cb1 a4 cb1 vdd sg13_lv_pmos w=0.15u l=0.3u m=2  ; same group, other node or other half
XB1bn c1 s4 c1 vss sg13_lv_nmos w=0.15u l=0.3u m=2  ; same group, other node or other half
XB1bp cb1 s4 cb1 vdd sg13_lv_pmos w=0.15u l=0.3u m=2  ; same group, other node or other half
XB2an c2 a4 c2 vss sg13_lv_nmos w=0.15u l=0.97u m=1   ; 4 units: one quad device
XB2ap cb2 a4 cb2 vdd sg13_lv_pmos w=0.15u l=0.97u m=1  ; same group, other node or other half
XB2bn c2 s4 c2 vss sg13_lv_nmos w=0.15u l=0.97u m=1  ; same group, other node or other half
XB2bp cb2 s4 cb2 vdd sg13_lv_pmos w=0.15u l=0.97u m=1  ; same group, other node or other half
XB3an c3 a4 c3 vss sg13_lv_nmos w=0.15u l=0.97u m=2   ; 8 units: two quad devices
XB3ap cb3 a4 cb3 vdd sg13_lv_pmos w=0.15u l=0.97u m=2  ; same group, other node or other half
XB3bn c3 s4 c3 vss sg13_lv_nmos w=0.15u l=0.97u m=2  ; same group, other node or other half
XB3bp cb3 s4 cb3 vdd sg13_lv_pmos w=0.15u l=0.97u m=2  ; same group, other node or other half
* output buffer. Its first stage is a current-starved inverter like the first inverter of a
* segment, so segment 7 sees the same next stage as every other segment (a plain inverter here
* made the last thermometer segment 5 ps longer than the others at ss).
XMPos xpo vbp vdd vdd sg13_lv_pmos w=7.2u l=0.26u ng=3 ; 105 uA, as in a segment
XMNos xno vbn vss vss sg13_lv_nmos w=3u l=0.26u ng=2  ; 105 uA, as in a segment
XMPo0 o0 q7 xpo vdd sg13_lv_pmos w=1u l=0.13u  ; same switch sizes as a segment
XMNo0 o0 q7 xno vss sg13_lv_nmos w=0.5u l=0.13u  ; same switch sizes as a segment
XMNo1 o1 o0 vss vss sg13_lv_nmos w=0.6u l=0.13u       ; x3 taper to 2/4 um
XMPo1 o1 o0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; 2 x nmos width
XMNo2 out o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; ~35 ps edges into 30 fF
XMPo2 out o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; 2 x nmos width
.ends deskew_line

* Segment: three current-starved inverters sharing one starving pair: a and b carry the code
* capacitors, c isolates. Node a falls while b rises and the reverse, so a and b never draw on the
* same starving device at once (c, which falls with a, starts when a has nearly settled); c slews
* at the starved current whatever the ramp of b, so the next segment sees the same input edge
* whatever the load of this one.
.subckt deskew_seg in a b c vbn vbp vdd vss
XMPs xp vbp vdd vdd sg13_lv_pmos w=7.2u l=0.26u ng=3 ; 3 x the vbp diode: 105 uA
XMNs xn vbn vss vss sg13_lv_nmos w=3u l=0.26u ng=2   ; 3 x the vbn diode: 105 uA
XMP1 a in xp vdd sg13_lv_pmos w=1u l=0.13u   ; switch, 1.6 x the starving current at full drive
XMN1 a in xn vss sg13_lv_nmos w=0.5u l=0.13u ; switch, same
XMP2 b a xp vdd sg13_lv_pmos w=1u l=0.13u  ; switch, same as XMP1
XMN2 b a xn vss sg13_lv_nmos w=0.5u l=0.13u  ; switch, same as XMN1
XMP3 c b xp vdd sg13_lv_pmos w=1u l=0.13u   ; isolating inverter, same switch sizes
XMN3 c b xn vss sg13_lv_nmos w=0.5u l=0.13u ; isolating inverter, same switch sizes
.ends deskew_seg
