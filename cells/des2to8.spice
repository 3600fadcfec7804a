* des2to8 -- 2:8 deserialiser of one ashwire data bit (full static CMOS)
*
* Ports:  de     even decision: slicer_e's q, changes 100-300 ps after a cke rising edge
*         do     odd decision: slicer_o's q, changes 100-300 ps after a cko rising edge
*         cke    sck_e, the bit's even sampling clock (1 GHz CMOS, 50 % duty, from deskew)
*         cko    sck_o, the bit's odd sampling clock; lags cke by 250 to 750 ps after training
*         rstn   divider reset, active low, asynchronous (from the RTL)
*         q0..q7 the 8-bit word, q0 the earliest bit; serial order de(k) do(k) de(k+1) do(k+1) ...
*         ck250  250 MHz word clock (cke / 4)
*         vdd vss  1.2 V supply and ground
*
* Port change against the architecture's list (one ck): the cell takes the bit's own two
* sampling clocks, cke and cko, so that each decision is retimed on the clock that made it
* (DR-10); a single ck could not retime do safely over the 250-750 ps spacing that training
* produces.
*
* Retiming (times from a cke rising edge T, d = cko - cke):
*   FE1 takes de on cke falling (T+500, plus the e-tree's 120 ps fast to 230 ps slow): de is valid
*       from T+300 (the slowest slicer) to T+1100 (the fastest), so >= 320 ps of setup and >= 370 ps
*       of hold whatever d is.
*   FO1 takes do on cko falling (T+d+500, plus one inverter, 30-50 ps), the same way on its own clock.
*   FO2 carries FO1 into the cke domain on cke falling one cycle later (T+1500): FO1 holds do(k)
*       from about T+d+600 to T+d+1600, so over d = 250..750 ps the edge keeps >= 200 ps of hold
*       (at d = 250) and >= 200 ps of setup (at d = 750) at slow and fast (scratch run, below). FO1's
*       clock is one inverter, the cke tree three: that 70-180 ps difference centres the window.
*   Then everything is on cke falling: the even chain FE1 -> Ea..Ed and the odd chain
*   FO2 -> Oa..Oc hold the last four (de, do) pairs: (Ea,FO2) newest ... (Ed,Oc) oldest.
* Word clock: a 2-bit Johnson counter (DA, DB) on cke rising divides by 4; A is ck250. A latch
*   (open while cke is low) holds A & B, and a NAND with cke gates one cke rising edge in four, the
*   edge that makes A fall, into the word register W0..W7. That edge sits half a cke period from the
*   shift register's own (cke falling) edges: 490-500 ps of setup and hold at slow and fast.
* Contract at the outputs: q0..q7 change together once a word, on the same cke rising edge that
*   makes ck250 fall, 20-70 ps before ck250 falls; they hold for the rest of the 4 ns word, i.e.
*   from about 2.0 ns before to 1.9 ns after each ck250 rising edge: the RTL captures them on ck250
*   rising. The bench reads them at the ck250 rising edge and 1.5 ns either side (unstable = 0).
*   ck250 is high for 2.02-2.04 ns of its 4 ns.
* Reset: while rstn is low the counter holds 00 (ck250 low, no word clock); the first ck250 rising
*   edge comes RESETDELAY ns after the first cke rising edge that follows rstn's rise (bench: rstn
*   rises mid-cycle); a release right at a cke rising edge may start the count one cycle later.
*   Either way the word boundary is fixed from then on (it is arbitrary against the data: the RTL
*   aligns words on the marker, DR-1). The data chain and word register
*   need no reset: they are full of valid data four cke cycles later.
*
* Polarity: de/do enter through inverters, so the chain carries inverted data; the output
* inverters XQ0..XQ7 restore it (q = 1 for a 1 decision).
*
* Wire-load estimates: 2 fF on each net between gates of the cell, 4 fF on the clock trunks that
* run past eight or eleven flops (schematic only; removed once the cell is drawn). Flop-internal
* nets carry none (their wiring is inside the flop's own few um).

.subckt des2to8 de do cke cko rstn q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd vss

* ---- input buffers: one small gate load on the slicer's q ----
XIde  den de vdd vss des2to8_inv wn=0.3u wp=0.6u     ; 1.1 fF on de; drives FE1's input gate
XIdo  don do vdd vss des2to8_inv wn=0.3u wp=0.6u     ; same as XIde, so de and do see equal loads

* ---- clock trees: cke -> e1 -> e2 (= cke) -> e3 (= !cke); cko -> o1 (= !cko) -> o2 ----
XIe1  e1 cke vdd vss des2to8_inv wn=0.6u wp=1.2u     ; first stage: 2.2 fF on the deskew's output
XIe2  e2 e1 vdd vss des2to8_inv wn=2u wp=4u          ; drives 11 flops' cb/c pins (13 um of gate), XIe3 and the word-clock gate
XIe3  e3 e2 vdd vss des2to8_inv wn=2u wp=4u          ; the other phase; cke falling to e3 rising about 180 ps at slow, as cko to o3
XIo1  o1 cko vdd vss des2to8_inv wn=0.4u wp=0.8u     ; o1 = !cko: FO1's c, one stage (see the crossing note above)
XIo2  o2 o1 vdd vss des2to8_inv wn=0.4u wp=0.8u      ; o2 = cko: FO1's cb

* ---- retiming and shift register (capture on the falling edge of cke or cko) ----
XFE1  den fe1 e3 e2 vdd vss des2to8_dff              ; de(k) on cke falling, mid valid window
XFO1  don fo1 o1 o2 vdd vss des2to8_dff              ; do(k) on cko falling, mid valid window
XFO2  fo1 fo2 e3 e2 vdd vss des2to8_dff              ; do(k) into the cke domain, one cycle after FE1
XEa   fe1 ea e3 e2 vdd vss des2to8_dff               ; de(k), aligned with FO2's do(k)
XEb   ea eb e3 e2 vdd vss des2to8_dff                ; de(k-1)
XEc   eb ec e3 e2 vdd vss des2to8_dff                ; de(k-2)
XEd   ec ed e3 e2 vdd vss des2to8_dff                ; de(k-3), the earliest even bit of a word
XOa   fo2 oa e3 e2 vdd vss des2to8_dff               ; do(k-1)
XOb   oa ob e3 e2 vdd vss des2to8_dff                ; do(k-2)
XOc   ob oc e3 e2 vdd vss des2to8_dff                ; do(k-3)

* ---- divide by 4: 2-bit Johnson counter on cke rising, reset to 00 by rstn ----
XIrst rst rstn vdd vss des2to8_inv wn=0.3u wp=0.6u   ; rst = !rstn for the flops' NOR
XDA   bn a e2 e3 rstn rst vdd vss des2to8_dffr       ; A <= !B
XDB   a b e2 e3 rstn rst vdd vss des2to8_dffr        ; B <= A; states 00 10 11 01: all four legal, no lock-up
XIb   bn b vdd vss des2to8_inv wn=0.3u wp=0.6u       ; !B for XDA
* word clock: one cke rising edge in four, gated glitch-free (latch open while cke is low)
XGen  enb a b vdd vss des2to8_nand                   ; enb = !(A & B): state 11 comes just before A falls
XTl1  enb ln e3 e2 vdd vss des2to8_tg                ; latch input, open while e2 (cke) is low
XIl1  el ln vdd vss des2to8_inv wn=0.3u wp=0.6u      ; el = A & B, held while cke is high
XIl2  lf el vdd vss des2to8_inv wn=0.15u wp=0.15u    ; latch keeper, minimum size
XTl2  lf ln e2 e3 vdd vss des2to8_tg                 ; closes the latch while e2 is high
XGw   wn e2 el vdd vss des2to8_nand2x                ; wn = !(e2 & el): falls on the cke rising edge that makes A fall
XIw   w wn vdd vss des2to8_inv wn=1u wp=2u           ; w rises with it: c of the 8 word flops (wn is their cb)
XIk1  k1 a vdd vss des2to8_inv wn=0.4u wp=0.8u       ; ck250 output buffer, apart from the word clock
XIk2  ck250 k1 vdd vss des2to8_inv wn=1u wp=2u       ; drives the RTL's clock input and wire (20 fF estimate)

* ---- word register (loads on the gated cke edge) and output inverters ----
XW0   ed wq0 w wn vdd vss des2to8_dff               ; q0 = de(k-3), earliest
XW1   oc wq1 w wn vdd vss des2to8_dff               ; q1 = do(k-3)
XW2   ec wq2 w wn vdd vss des2to8_dff               ; q2 = de(k-2)
XW3   ob wq3 w wn vdd vss des2to8_dff               ; q3 = do(k-2)
XW4   eb wq4 w wn vdd vss des2to8_dff               ; q4 = de(k-1)
XW5   oa wq5 w wn vdd vss des2to8_dff               ; q5 = do(k-1)
XW6   ea wq6 w wn vdd vss des2to8_dff               ; q6 = de(k)
XW7   fo2 wq7 w wn vdd vss des2to8_dff              ; q7 = do(k), latest
XQ0   q0 wq0 vdd vss des2to8_inv wn=0.5u wp=1u       ; restores polarity; 10 fF (RTL input + wire) in 40 ps
XQ1   q1 wq1 vdd vss des2to8_inv wn=0.5u wp=1u       ; as XQ0
XQ2   q2 wq2 vdd vss des2to8_inv wn=0.5u wp=1u       ; as XQ0
XQ3   q3 wq3 vdd vss des2to8_inv wn=0.5u wp=1u       ; as XQ0
XQ4   q4 wq4 vdd vss des2to8_inv wn=0.5u wp=1u       ; as XQ0
XQ5   q5 wq5 vdd vss des2to8_inv wn=0.5u wp=1u       ; as XQ0
XQ6   q6 wq6 vdd vss des2to8_inv wn=0.5u wp=1u       ; as XQ0
XQ7   q7 wq7 vdd vss des2to8_inv wn=0.5u wp=1u       ; as XQ0

* ---- wire-load estimates ----
Cw_den  den vss 2f   ; wire-load estimate
Cw_don  don vss 2f   ; wire-load estimate
Cw_e1   e1 vss 2f    ; wire-load estimate
Cw_e2   e2 vss 4f    ; wire-load estimate, clock trunk past 11 flops
Cw_e3   e3 vss 4f    ; wire-load estimate, clock trunk past 11 flops
Cw_o1   o1 vss 2f    ; wire-load estimate
Cw_o2   o2 vss 2f    ; wire-load estimate
Cw_fe1  fe1 vss 2f   ; wire-load estimate
Cw_fo1  fo1 vss 2f   ; wire-load estimate
Cw_fo2  fo2 vss 2f   ; wire-load estimate
Cw_ea   ea vss 2f    ; wire-load estimate
Cw_eb   eb vss 2f    ; wire-load estimate
Cw_ec   ec vss 2f    ; wire-load estimate
Cw_ed   ed vss 2f    ; wire-load estimate
Cw_oa   oa vss 2f    ; wire-load estimate
Cw_ob   ob vss 2f    ; wire-load estimate
Cw_oc   oc vss 2f    ; wire-load estimate
Cw_rst  rst vss 2f   ; wire-load estimate
Cw_a    a vss 2f     ; wire-load estimate
Cw_b    b vss 2f     ; wire-load estimate
Cw_bn   bn vss 2f    ; wire-load estimate
Cw_enb  enb vss 2f   ; wire-load estimate
Cw_el   el vss 2f    ; wire-load estimate
Cw_w    w vss 4f     ; wire-load estimate, clock trunk past 8 flops
Cw_wn   wn vss 4f    ; wire-load estimate, clock trunk past 8 flops
Cw_k1   k1 vss 2f    ; wire-load estimate
Cw_wq0  wq0 vss 2f   ; wire-load estimate
Cw_wq1  wq1 vss 2f   ; wire-load estimate
Cw_wq2  wq2 vss 2f   ; wire-load estimate
Cw_wq3  wq3 vss 2f   ; wire-load estimate
Cw_wq4  wq4 vss 2f   ; wire-load estimate
Cw_wq5  wq5 vss 2f   ; wire-load estimate
Cw_wq6  wq6 vss 2f   ; wire-load estimate
Cw_wq7  wq7 vss 2f   ; wire-load estimate
.ends des2to8

* inverter y = !a
.subckt des2to8_inv y a vdd vss wn=0.3u wp=0.6u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u           ; pull-down, minimum length for speed
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u           ; pull-up, twice the NMOS for about equal edges
.ends des2to8_inv

* transmission gate a-y, on when gn is high and gp low
.subckt des2to8_tg a y gn gp vdd vss
XN a gn y vss sg13_lv_nmos w=0.3u l=0.13u            ; passes the low level
XP a gp y vdd sg13_lv_pmos w=0.3u l=0.13u            ; passes the high level
.ends des2to8_tg

* static master-slave D flop: takes d on the rising edge of c (cb = !c), q = d
.subckt des2to8_dff d q c cb vdd vss
XT1 d m cb c vdd vss des2to8_tg                      ; master input, open while c is low
XI1 mb m vdd vss des2to8_inv wn=0.3u wp=0.45u        ; master inverter, drives the slave TG and keeper
XI2 mf mb vdd vss des2to8_inv wn=0.15u wp=0.15u      ; master keeper, minimum size (its TG is off while XT1 writes)
XT2 mf m c cb vdd vss des2to8_tg                     ; closes the master loop while c is high
XT3 mb sl c cb vdd vss des2to8_tg                    ; slave input, open while c is high
XI3 q sl vdd vss des2to8_inv wn=0.3u wp=0.6u         ; output inverter: drives the next flop or word register and keeper
XI4 sf q vdd vss des2to8_inv wn=0.15u wp=0.15u       ; slave keeper, minimum size
XT4 sf sl cb c vdd vss des2to8_tg                    ; closes the slave loop while c is low
.ends des2to8_dff

* the same flop with asynchronous reset to q = 0 while rstn is low (rst = !rstn)
.subckt des2to8_dffr d q c cb rstn rst vdd vss
XT1 d m cb c vdd vss des2to8_tg                      ; master input, open while c is low
XG1 mb m rstn vdd vss des2to8_nand                   ; master NAND: mb forced high by reset
XI2 mf mb vdd vss des2to8_inv wn=0.15u wp=0.15u      ; master keeper, minimum size
XT2 mf m c cb vdd vss des2to8_tg                     ; closes the master loop while c is high
XT3 mb sl c cb vdd vss des2to8_tg                    ; slave input, open while c is high
XG3 q sl rst vdd vss des2to8_nor                     ; slave NOR: q forced low by reset, consistent with mb high
XI4 sf q vdd vss des2to8_inv wn=0.15u wp=0.15u       ; slave keeper, minimum size
XT4 sf sl cb c vdd vss des2to8_tg                    ; closes the slave loop while c is low
.ends des2to8_dffr

* y = !(a & b)
.subckt des2to8_nand y a b vdd vss
XP1 y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u         ; parallel pull-ups
XP2 y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u         ; parallel pull-ups
XN1 y a m vss sg13_lv_nmos w=0.6u l=0.13u            ; series pull-down, twice the inverter's NMOS
XN2 m b vss vss sg13_lv_nmos w=0.6u l=0.13u          ; series pull-down
.ends des2to8_nand

* y = !(a & b), sized to drive the word flops' cb pins (10 um of gate)
.subckt des2to8_nand2x y a b vdd vss
XP1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u            ; parallel pull-ups
XP2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u            ; parallel pull-ups
XN1 y a m vss sg13_lv_nmos w=2u l=0.13u              ; series pull-down, wide: wn falls fast on cke rising
XN2 m b vss vss sg13_lv_nmos w=2u l=0.13u            ; series pull-down
.ends des2to8_nand2x

* y = !(a | b)
.subckt des2to8_nor y a b vdd vss
XP1 m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u          ; series pull-up, twice the inverter's PMOS
XP2 y b m vdd sg13_lv_pmos w=1.2u l=0.13u            ; series pull-up
XN1 y a vss vss sg13_lv_nmos w=0.6u l=0.13u          ; parallel pull-downs, as strong as the series PMOS pair (A, ck250 duty)
XN2 y b vss vss sg13_lv_nmos w=0.6u l=0.13u          ; parallel pull-downs
.ends des2to8_nor
