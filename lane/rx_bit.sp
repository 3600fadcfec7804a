* ashwire RX bit: front end, two slicers, the bit's deskew and its deserialiser.
* A level above the cells, .included by the lane deck; not a cell of its own.
* rx_front's polarity: for +I/2 into pad (din = 1) out falls and ref rises, so the slicers take
* inp = ref and inn = out, and q = 1 for a 1 sent.
.subckt rx_bit pad ck0 ck180 e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 rstn q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ vdd_rxf vdd_slc vdd_dsk vdd_des vss
Rw_pad pad padi 1       ; wire estimate: 50 um of wide top metal from the bump
Cw_pad padi vss 10f     ; wire-load estimate: 50 um at 0.2 fF/um
Xfe padi out ref vdd_rxf vss rx_front
Cw_out out vss 6f       ; wire-load estimate: 30 um to the two slicers at 0.2 fF/um
Cw_ref ref vss 6f       ; wire-load estimate: 30 um to the two slicers at 0.2 fF/um
Xsle ref out sck_e te5 te4 te3 te2 te1 te0 qe qeb vdd_slc vss slicer
Xslo ref out sck_o to5 to4 to3 to2 to1 to0 qo qob vdd_slc vss slicer
Cw_qe qe vss 4f         ; wire-load estimate: 20 um to des2to8
Cw_qo qo vss 4f         ; wire-load estimate: 20 um to des2to8
Xdsk ck0 ck180 e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 sck_e sck_o vdd_dsk vss deskew
Cw_se sck_e vss 8f      ; wire-load estimate: 40 um to slicer_e and des2to8
Cw_so sck_o vss 8f      ; wire-load estimate: 40 um to slicer_o and des2to8
Xdes qe qo sck_e sck_o rstn q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_des vss des2to8
.ends rx_bit
