* ser8: 8:1 CMOS serialiser of the ashwire data slice (IHP SG13G2, 1.2 V), 172 transistors.
*
* Ports:  d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn dout ck250 vdd vss
*   ck1g   1 GHz clock, 50 % duty. dout carries one bit on each ck1g edge (2 Gb/s NRZ).
*   rstn   active low, retimed to ck1g: it must rise while ck1g is high (checked at 0.05 and 0.40 ns
*          after a rising edge: identical ck250, slow and fast, scratch runs 2026-12-19). While it is
*          low the counter is held in one state (a = b = 0) and ck250 is low; hold it low for at least
*          two ck1g cycles. The count starts at the first ck1g falling edge after rstn rises, so every
*          ser8 released by the same rstn runs in the same phase (DR-3). ck250 first rises two ck1g
*          periods after the ck1g rising edge that launched rstn, plus its delay (below).
*   ck250  250 MHz word clock out (10 fF of RTL load assumed), 50 % duty. It rises d250 after a ck1g
*          rising edge R (50 % points): d250 = 340 / 473 / 245 ps (typ / slow / fast).
*   d0..d7 the word, d0 leaves first. Timing contract: d0..d7 change only between a rising edge of
*          ck250 and 1.5 ns after it. The word is captured 2.5 to 3.5 ns after R (d0..d3 while ck1g is
*          low after the falling edge R + 2.5 ns, d4..d7 in the high phase after it, each window some
*          0.2 to 0.3 ns late by the internal clock path), i.e. about 2.3 to 3.4 ns after the ck250
*          edge. Measured tolerance (scratch scan, one instance, 64 bits, 2026-12-19): with 0 errors
*          the data may change anywhere from -0.68 to +2.67 ns (typ), -0.76 to +2.41 ns (slow) and
*          -0.64 to +2.76 ns (fast) after the ck250 rising edge, so the contract keeps at least
*          0.64 ns on either side at every corner.
*   dout   full-swing CMOS into txdrv's din (35 fF) plus 2 fF of wire.
* Latency: d0 of the captured word leaves on the ck1g falling edge R + 3.5 ns (the fourth falling edge
* after R), d1..d7 on the next seven ck1g edges; from the ck250 rising edge to the start of d0 on dout
* 3.36 / 3.30 / 3.40 ns (typ / slow / fast, lat_ps).
* Structure:
* - ck1g -> ck/ckb (two inverters / pass gate and inverter, cross-coupled to align them).
* - Divide by 4: a two-stage Johnson counter of C2MOS master-slave stages; the slaves (a, b) move after
*   ck1g falling edges, the masters (ma, mb) after rising edges: four 250 MHz phases 0.5 ns apart,
*   buffered in true and complement form. ck250 is ma, buffered.
* - Input latches: eight C2MOS latches without keepers, d0..d3 open in one low phase of ck1g, d4..d7
*   in the high phase after it (windows decoded from the counter and gated by ck); each holds 3.5 ns.
* - Two one-hot 4:1 muxes of 3-stack tri-states: even bits on the slave states, odd bits on the master
*   states, one ck1g period each; two C2MOS retiming latches (even bits sampled at ck1g falling edges,
*   odd at rising edges) and the last 2:1, a pair of clocked tri-states switching on both ck1g edges
*   into the output inverter.
* - No keepers anywhere: every dynamic node is rewritten at least every 4 ns, so ck1g must run. At
*   slow (125 C) a held input latch node stays within 0.12 V of its rail over its 3.5 ns hold (the
*   excursion is coupling from the clocks and the mux stacks; no leakage drift is seen).
* - During reset the input latches follow the inputs (d0..d3 in every low phase of ck1g, d4..d7
*   throughout), and dout shows d6 while ck1g is low and d7 while it is high. The first capture
*   after release is at the first ck1g falling edge: the word present during
*   reset leaves first, starting 1.5 ck1g periods after the launching rising edge.
* Measured, bench ser8 (benches/ser8.sp), signoff sim on this schematic, 2026-12-19; dout into 37 fF:
*                                   typ      slow     fast
*   errors / bits                   0/64     0/64     0/64
*   t_cq_ps (ck1g edge to dout)     196.0    272.7    144.7
*   rise_ps / fall_ps (20-80 %)     36.7/35.3 50.0/48.8 28.8/26.9  (aim < ~60)
*   duty_err_ps, pattern 10101010   +3.5     +2.3     +0.0
*   ck250_skew_ps (DR-3 pair)       0.22     0.28     0.24  (largest over ck250 edges 1, 3, 5)
*   dr3_dout_mismatch               0        0        0
*   power_uw                        373.3    331.5    424.3  (0.19 pJ/bit at typ)
*   lat_ps (ck250 rise to d0 out)   3356     3300     3399
*   data change after ck250 rise    +0.22 and +1.17 ns (typ), +0.09 and +1.04 ns (slow),
*                                   +0.31 and +1.26 ns (fast): all captured correctly.
* The four kinds of dout edge (rise/fall, launched by ck1g rise/fall) agree within 2 ps at typ, 4 ps
* at slow and fast; all data edges lie within 14 ps (typ), 22 ps (slow), 11 ps (fast) of each other
* (the same bench deck run as a scratch run, 2026-12-19).
* Against the previous tree of latch-muxes (506 transistors, same bench): CPU time of the bench
* 395 -> 136 and 150 s (typ, two runs), 396 -> 136 and 140 s (slow), 396 -> 151 and 157 s (fast)
* (signoff sim, user CPU, on a shared machine); a 24 ns ser8-alone run like the lane script's timing
* step: 67 -> 24 CPU s at typ (scratch runs).
*
* ---- helper cells (names prefixed ser8_)
.subckt ser8_inv a y vdd vss wn=0.5u wp=1u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}  ; fingers of at most 4 um (wide single fingers lose current in this kit)
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}  ; as XMP
.ends
* transmission gate, on when en = 1
.subckt ser8_tg a y en enb vdd vss wn=0.5u wp=0.5u
XMN a en y vss sg13_lv_nmos w={wn} l=0.13u  ; size set by the caller
XMP a enb y vdd sg13_lv_pmos w={wp} l=0.13u  ; size set by the caller
.ends
* clocked (C2MOS) inverter: y = not a while en = 1, y floats (holds) while en = 0; the clocked
* devices sit next to the output
.subckt ser8_cinv a y en enb vdd vss wn=0.5u wp=1u
XMP1 p a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}  ; data device at the rail
XMP2 y enb p vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,ceil(wp/4u))}  ; clocked device next to the output (C2MOS: no race on clock overlap)
XMN2 y en n vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}  ; clocked, next to the output
XMN1 n a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,ceil(wn/4u))}  ; data device at the rail
.ends
* clocked NOR2: y = not (a or r) while en = 1, holds while en = 0 (the counter's slave with reset)
.subckt ser8_cnor a r y en enb vdd vss wn=0.5u wp=1.5u
XMP1 p1 r vdd vdd sg13_lv_pmos w={wp} l=0.13u  ; reset
XMP2 p2 a p1 vdd sg13_lv_pmos w={wp} l=0.13u  ; data
XMP3 y enb p2 vdd sg13_lv_pmos w={wp} l=0.13u  ; clocked, next to the output; the 3-stack pull-up is 3x the N width
XMN3 y en n vss sg13_lv_nmos w={wn} l=0.13u  ; clocked
XMN1 n a vss vss sg13_lv_nmos w={wn} l=0.13u  ; data
XMN2 n r vss vss sg13_lv_nmos w={wn} l=0.13u  ; reset pulls y low
.ends
* NAND3: y = not (a and b and c); c sits next to the output (the clock, the fastest input)
.subckt ser8_nand3 a b c y vdd vss wn=1u wp=1u
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u  ; equal to the N stack width: the window must close (rise) fast too
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u  ; as XMP1
XMP3 y c vdd vdd sg13_lv_pmos w={wp} l=0.13u  ; as XMP1
XMN3 y c n2 vss sg13_lv_nmos w={wn} l=0.13u  ; clock, next to the output
XMN2 n2 b n1 vss sg13_lv_nmos w={wn} l=0.13u  ; 3-stack, hence 1.5 um at the caller
XMN1 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u  ; as XMN2
.ends
* AOI31: y = not ((a and b and c) or r); c next to the output
.subckt ser8_aoi31 a b c r y vdd vss wn=1u wp=2u
XMP0 p r vdd vdd sg13_lv_pmos w={wp} l=0.13u  ; reset off
XMP1 y a p vdd sg13_lv_pmos w={wp} l=0.13u  ; any low input opens the pull-up
XMP2 y b p vdd sg13_lv_pmos w={wp} l=0.13u  ; as XMP1
XMP3 y c p vdd sg13_lv_pmos w={wp} l=0.13u  ; as XMP1
XMN3 y c n2 vss sg13_lv_nmos w={wn} l=0.13u  ; clock, next to the output
XMN2 n2 b n1 vss sg13_lv_nmos w={wn} l=0.13u  ; 3-stack
XMN1 n1 a vss vss sg13_lv_nmos w={wn} l=0.13u  ; 3-stack
XMN0 y r vss vss sg13_lv_nmos w={wn/2} l=0.13u  ; reset alone: half width is enough (static)
.ends
* one input of a one-hot 4:1 mux: y = not d while s1 = s2 = 1 (s1b, s2b their complements);
* the data device sits at the rail, the selects next to the shared output
.subckt ser8_sel d s1 s2 s1b s2b y vdd vss wn=0.8u wp=2u
XMP1 p1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u  ; data at the rail
XMP2 p2 s1b p1 vdd sg13_lv_pmos w={wp} l=0.13u  ; select
XMP3 y s2b p2 vdd sg13_lv_pmos w={wp} l=0.13u  ; select, next to the shared output
XMN3 y s2 n2 vss sg13_lv_nmos w={wn} l=0.13u  ; select, next to the output
XMN2 n2 s1 n1 vss sg13_lv_nmos w={wn} l=0.13u  ; select
XMN1 n1 d vss vss sg13_lv_nmos w={wn} l=0.13u  ; data at the rail
.ends

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn dout ck250 vdd vss
* ---- 1 GHz clock split; both arms end in equal inverters, the pass gate matches the first inverter
Xc1 ck1g n1 vdd vss ser8_inv wn=1u wp=2u              ; first stage, 5 fF on ck1g
Xc2 n1 ck vdd vss ser8_inv wn=2u wp=4u                ; drives about 20 fF: last mux, retiming latches, counter
Xc3 ck1g n2 vdd vss vdd vss ser8_tg wn=0.6u wp=1.2u   ; always on: delay equal to Xc1
Xc4 n2 ckb vdd vss ser8_inv wn=2u wp=4u                ; the same load as ck
Xx1 ck ckb vdd vss ser8_inv wn=0.6u wp=1.2u           ; cross-coupled pair aligns the ck/ckb crossings
Xx2 ckb ck vdd vss ser8_inv wn=0.6u wp=1.2u           ; a third of the arms' drive: aligns, never fights
Xr0 rstn rst vdd vss ser8_inv wn=0.5u wp=1u           ; rst = not rstn for the counter's slaves
* ---- divide by 4: a two-stage Johnson counter (a' = not b, b' = a) of C2MOS master-slave stages.
* Masters are open while ck is high, slaves while ck is low, so slaves a, b move after ck1g falling
* edges and masters ma = not a', mb = not b' half a cycle earlier, after rising edges: four 250 MHz
* square waves 0.5 ns apart. Every node is rewritten each ck1g cycle (no keepers).
* rst forces both slaves to 0 in each low phase of ck; rstn rises while ck is high (retimed by the
* RTL), so the first move after release is the next falling edge for every ser8 alike (DR-3).
XmA bb ma ck ckb vdd vss ser8_cinv wn=0.5u wp=1u      ; ma = b (a' = not b); one inverter and a NOR load
XmB ap mb ck ckb vdd vss ser8_cinv wn=0.5u wp=1u      ; mb = not a (b' = a)
XsA ma rst a ckb ck vdd vss ser8_cnor wn=0.5u wp=1.5u ; a = not ma unless rst; 3-stack pull-up, wider P
XsB mb rst b ckb ck vdd vss ser8_cnor wn=0.5u wp=1.5u ; as XsA
Xba a ab vdd vss ser8_inv wn=0.8u wp=1.6u             ; buffers: each drives 4 select gates, a gate and 2 fF
Xbap ab ap vdd vss ser8_inv wn=0.8u wp=1.6u           ; as Xba (and the wl gate, the mb master)
Xbb b bb vdd vss ser8_inv wn=0.8u wp=1.6u             ; as Xba (and the wl gate, the ma master)
Xbbp bb bp vdd vss ser8_inv wn=0.8u wp=1.6u           ; as Xba
Xbma ma mab vdd vss ser8_inv wn=0.8u wp=1.6u          ; as Xba (and the we gate, the ck250 driver)
Xbmap mab map vdd vss ser8_inv wn=0.8u wp=1.6u        ; as Xba
Xbmb mb mbb vdd vss ser8_inv wn=0.8u wp=1.6u          ; as Xba
Xbmbp mbb mbp vdd vss ser8_inv wn=0.8u wp=1.6u        ; as Xba (and the we gate)
Xk250 mab ck250 vdd vss ser8_inv wn=1u wp=2u          ; ck250 = ma: 10 fF of RTL load, 46 ps edges (20-80 %) typ, 65 ps slow
* ---- capture windows, each one half cycle of ck1g, opened and closed by ck:
* we = ckb and (not ma) and mb: the low phase of ck that starts at the falling edge where a rises
*   (open in every low phase during reset, as ma = 0 and mb = 1 there);
* wl = ck and a and (not b) or rst: the high phase after it (a, b settle before ck rises)
Xwe mab mbp ckb web vdd vss ser8_nand3 wn=1.5u wp=1u  ; drives 4 latch P gates and an inverter
Xwei web we vdd vss ser8_inv wn=0.7u wp=1.4u          ; drives 4 latch N gates
Xwl ap bb ck rst wlb vdd vss ser8_aoi31 wn=1.5u wp=2u ; 3-stack N into 4 latch P gates: wider
Xwli wlb wl vdd vss ser8_inv wn=0.7u wp=1.4u          ; drives 4 latch N gates
* ---- input latches (C2MOS, no keeper: each node is rewritten every 4 ns and holds 3.5 ns)
* d0..d3 in window we, d4..d7 in window wl; node li = not di drives one mux input (2 gates)
Xi0 d0 l0 we web vdd vss ser8_cinv wn=0.5u wp=1u     ; 1.5 fF on each d input
Xi1 d1 l1 we web vdd vss ser8_cinv wn=0.5u wp=1u     ; all eight alike
Xi2 d2 l2 we web vdd vss ser8_cinv wn=0.5u wp=1u
Xi3 d3 l3 we web vdd vss ser8_cinv wn=0.5u wp=1u
Xi4 d4 l4 wl wlb vdd vss ser8_cinv wn=0.5u wp=1u
Xi5 d5 l5 wl wlb vdd vss ser8_cinv wn=0.5u wp=1u
Xi6 d6 l6 wl wlb vdd vss ser8_cinv wn=0.5u wp=1u
Xi7 d7 l7 wl wlb vdd vss ser8_cinv wn=0.5u wp=1u
* ---- even bits, one-hot 4:1 on the slave states (a, b), 1 ns each: d0 (1,0), d2 (1,1), d4 (0,1),
* d6 (0,0). ye = selected di; xe = not ye, sampled by the retiming latch at the ck1g falling edge
* that ends the state (xe settles 0.30 ns or more before it at slow). 3-stacks 0.8/2 um: ye settles
* in under 0.2 ns at slow.
Xe0 l0 ap bb ab bp ye vdd vss ser8_sel                ; default size 0.8/2 um
Xe2 l2 ap bp ab bb ye vdd vss ser8_sel
Xe4 l4 ab bp ap bb ye vdd vss ser8_sel
Xe6 l6 ab bb ap bp ye vdd vss ser8_sel
Xye ye xe vdd vss ser8_inv wn=1u wp=2u                ; restores ye, drives the retiming latch (3 um of gate)
* ---- odd bits, one-hot 4:1 on the master states (not ma, not mb), which move after rising edges:
* d1 (1,1), d3 (0,1), d5 (0,0), d7 (1,0); sampled at the ck1g rising edge that ends the state
Xo1 l1 mab mbb map mbp yo vdd vss ser8_sel            ; as the even side
Xo3 l3 map mbb mab mbp yo vdd vss ser8_sel
Xo5 l5 map mbp mab mbb yo vdd vss ser8_sel
Xo7 l7 mab mbp map mbb yo vdd vss ser8_sel
Xyo yo xo vdd vss ser8_inv wn=1u wp=2u                ; as Xye
* ---- retiming latches (C2MOS, hold 0.5 ns): xel holds while ck is low, xol while ck is high
Xre xe xel ck ckb vdd vss ser8_cinv wn=1u wp=2u       ; drives the last mux's 9 um of data gates
Xro xo xol ckb ck vdd vss ser8_cinv wn=1u wp=2u       ; as Xre
* ---- last 2:1, on both ck1g edges: xel leaves while ck is low (even bits launched by falling
* edges), xol while ck is high. Tri-states 2.5/6.5 um, output 6/14.4 um into 37 fF: 20-80 % edges
* about 50 ps at slow; P/N ratios set so all four edge kinds have equal delay.
Xfe xel dn ckb ck vdd vss ser8_cinv wn=2.5u wp=6.5u   ; P/N 2.6: equal rise and fall delay
Xfo xol dn ck ckb vdd vss ser8_cinv wn=2.5u wp=6.5u   ; as Xfe
Xout dn dout vdd vss ser8_inv wn=6u wp=14.4u          ; 37 fF in about 50 ps (20-80 %, slow); P/N 2.4
* ---- wire-load estimates, 2 fF a net between the cells
Cw_ck ck vss 2f ; wire-load estimate
Cw_ckb ckb vss 2f ; wire-load estimate
Cw_rst rst vss 2f ; wire-load estimate
Cw_ma ma vss 2f ; wire-load estimate
Cw_mb mb vss 2f ; wire-load estimate
Cw_a a vss 2f ; wire-load estimate
Cw_b b vss 2f ; wire-load estimate
Cw_ab ab vss 2f ; wire-load estimate
Cw_ap ap vss 2f ; wire-load estimate
Cw_bb bb vss 2f ; wire-load estimate
Cw_bp bp vss 2f ; wire-load estimate
Cw_mab mab vss 2f ; wire-load estimate
Cw_map map vss 2f ; wire-load estimate
Cw_mbb mbb vss 2f ; wire-load estimate
Cw_mbp mbp vss 2f ; wire-load estimate
Cw_we we vss 2f ; wire-load estimate
Cw_web web vss 2f ; wire-load estimate
Cw_wl wl vss 2f ; wire-load estimate
Cw_wlb wlb vss 2f ; wire-load estimate
Cw_l0 l0 vss 2f ; wire-load estimate
Cw_l1 l1 vss 2f ; wire-load estimate
Cw_l2 l2 vss 2f ; wire-load estimate
Cw_l3 l3 vss 2f ; wire-load estimate
Cw_l4 l4 vss 2f ; wire-load estimate
Cw_l5 l5 vss 2f ; wire-load estimate
Cw_l6 l6 vss 2f ; wire-load estimate
Cw_l7 l7 vss 2f ; wire-load estimate
Cw_ye ye vss 2f ; wire-load estimate
Cw_yo yo vss 2f ; wire-load estimate
Cw_xe xe vss 2f ; wire-load estimate
Cw_xo xo vss 2f ; wire-load estimate
Cw_xel xel vss 2f ; wire-load estimate
Cw_xol xol vss 2f ; wire-load estimate
Cw_dn dn vss 2f ; wire-load estimate
.ends
