* ashwire lane top: one data bit and the forwarded clock, with two aggressor lines.
* A level above the cells, .included by the lane deck; not a cell of its own.
* - The victim's TX bit drives the middle trace of the data channel; the two outer traces carry
*   the victim's pattern inverted (DR-14), from the victim's own dout through one inverter, each
*   into its own txdrv and, at the far end, its own rx_front.
* - The clock lane reaches the spine: 850 um a phase (170 fF, estimate) and the deskew inputs of
*   the other 15 bits, lumped as cdsk15 (15 times a deskew input's capacitance, measured by the
*   lane script at the corner and passed in).
* - idle holds the data bit's driver and both aggressors' with no line current (calibration);
*   cidle does the same for the clock lane, at the bench's start only (lane/clock_lane.sp).
* Supplies: every block of the data bit and of the clock path has its own, for the energy split;
* the aggressors share vdd_agg, which counts nowhere.
.subckt lane_top d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn_tx rstn_rx idle cidle
+ e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250b ck250rx
+ vdd_ser vdd_drv vdd_rxf vdd_slc vdd_dsk vdd_des vdd_cser vdd_cdrv vdd_crxf vdd_cbuf vdd_agg vss
+ cdsk15=100f
* data bit, TX side
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn_tx idle padtx dout ck250tx vdd_ser vdd_drv vss tx_bit
* aggressors: the victim's pattern inverted
Xinv adin dout vdd_agg vss sg13g2_inv_2
Cw_adin adin vss 8f     ; wire-load estimate: 40 um to the two aggressor drivers
Xta1 adin idle pta1 vdd_agg vss txdrv
Xta2 adin idle pta2 vdd_agg vss txdrv
* pads and the coupled data channel: aggressor, victim, aggressor
Xp1 pta1 vss pad_esd
Xp2 padtx vss pad_esd
Xp3 pta2 vss pad_esd
Xch pta1 padtx pta2 pra1 padrx pra2 vss chan3mm_data
Xp4 pra1 vss pad_esd
Xp5 padrx vss pad_esd
Xp6 pra2 vss pad_esd
Xra1 pra1 oa1 ra1 vdd_agg vss rx_front
Xra2 pra2 oa2 ra2 vdd_agg vss rx_front
* forwarded clock and spine
Xck ck1g rstn_tx cidle ck0 ck180 ck250rx vdd_cser vdd_cdrv vdd_crxf vdd_cbuf vss clock_lane
Csp0 ck0 vss 170f       ; spine estimate: 850 um a phase at 0.2 fF/um
Csp180 ck180 vss 170f   ; spine estimate: 850 um a phase at 0.2 fF/um
Cdk0 ck0 vss {cdsk15}   ; the other 15 bits' deskew inputs on ck0 (measured at the corner)
Cdk180 ck180 vss {cdsk15} ; the same on ck180
* data bit, RX side
Xrx padrx ck0 ck180 e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 rstn_rx q0 q1 q2 q3 q4 q5 q6 q7 ck250b
+ vdd_rxf vdd_slc vdd_dsk vdd_des vss rx_bit
.ends lane_top
