* ashwire: behavioural stand-ins for the seven leaf cells, same names and ports.
* Used only to close the lane script before the transistor cells existed
* (python3 model/lane.py lane --behavioural, typical corner, outside signoff).
* CI and sign-off never run these: the lane bench runs the cells in cells/.
* Digital parts are XSPICE (bridges 1 ps, as their 1 ns default would shift every clock; registers
* 30 ps clock-to-output, dividers 1 ps, so that a register clocked by a divided clock reads the
* state from before the edge); the analog parts are linear sources. Levels assume vdd = 1.2 V.

.model beh_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model beh_inv d_inverter(rise_delay=1p fall_delay=1p)
.model beh_buf d_buffer(rise_delay=1p fall_delay=1p)
.model beh_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p)
.model beh_dff d_dff(clk_delay=30p set_delay=1p reset_delay=1p)
.model beh_and d_and(rise_delay=1p fall_delay=1p)
.model beh_or d_or(rise_delay=1p fall_delay=1p)
.model beh_lo d_pulldown(load=0)
.model beh_hi d_pullup(load=0)

* ser8: captures d0..d7 on its ck250 rising edge and holds them from the falling edge, where d0
* leaves a ck1g period later; d1..d7 follow on the next ck1g edges (the select terms were set
* by runs with one input high at a time).
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn dout ck250 vdd vss
abr [d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn] [x0 x1 x2 x3 x4 x5 x6 x7 ck rn] beh_adc
ahi one beh_hi
alo zero beh_lo
ainv rn rst beh_inv
ainc ck ckb beh_inv
at1 one ck zero rst c5 c5b beh_tff
at2 one c5b zero rst c25 c25b beh_tff
ar0 x0 c25 zero rst a0 a0b beh_dff
ab0 a0 c25b zero rst r0 r0b beh_dff
ar1 x1 c25 zero rst a1 a1b beh_dff
ab1 a1 c25b zero rst r1 r1b beh_dff
ar2 x2 c25 zero rst a2 a2b beh_dff
ab2 a2 c25b zero rst r2 r2b beh_dff
ar3 x3 c25 zero rst a3 a3b beh_dff
ab3 a3 c25b zero rst r3 r3b beh_dff
ar4 x4 c25 zero rst a4 a4b beh_dff
ab4 a4 c25b zero rst r4 r4b beh_dff
ar5 x5 c25 zero rst a5 a5b beh_dff
ab5 a5 c25b zero rst r5 r5b beh_dff
ar6 x6 c25 zero rst a6 a6b beh_dff
ab6 a6 c25b zero rst r6 r6b beh_dff
ar7 x7 c25 zero rst a7 a7b beh_dff
ab7 a7 c25b zero rst r7 r7b beh_dff
as0 [c25b c5b ck r0] s0 beh_and
as1 [c25b c5b ckb r1] s1 beh_and
as2 [c25b c5 ck r6] s2 beh_and
as3 [c25b c5 ckb r7] s3 beh_and
as4 [c25 c5b ck r4] s4 beh_and
as5 [c25 c5b ckb r5] s5 beh_and
as6 [c25 c5 ck r2] s6 beh_and
as7 [c25 c5 ckb r3] s7 beh_and
aor [s0 s1 s2 s3 s4 s5 s6 s7] sd beh_or
ado [sd c25] [dout ck250] beh_dac
.ends ser8

* txdrv: +-0.2 mA into pad, none when idle; 5 kOhm and 20 fF at the output.
.subckt txdrv din idle pad vdd vss
Bi vss pad I = 0.2m * tanh((v(din) - 0.6) * 20) * (v(idle) < 0.6 ? 1 : 0)
Ro pad vss 5k
Co pad vss 20f
.ends txdrv

* rx_front: 30 Ohm into a 0.5 V input node; 1 kOhm of transimpedance with a 1.5 GHz pole;
* out falls for current into pad (inverting gain stage); ref is the zero-current level.
.subckt rx_front pad out ref vdd vss
Rin pad n1 30
Vs n1 nb 0
Vb nb vss 0.5
Hz x vss Vs 1000
Rf x xo 1k
Cf xo vss 106f
Bout out vss V = 0.85 - v(xo)
Bref ref vss V = 0.85
.ends rx_front

* slicer: samples inp - inn on the rising edge of ck; 100 ps to q.
.subckt slicer inp inn ck t5 t4 t3 t2 t1 t0 q qb vdd vss
Bc c vss V = 0.6 + 0.6 * tanh((v(inp) - v(inn)) * 200)
abr [c ck] [cd ckd] beh_adc
alo zero beh_lo
af cd ckd zero zero qd qbd slicer_dff
.model slicer_dff d_dff(clk_delay=100p set_delay=1p reset_delay=1p)
ado [qd qbd] [q qb] beh_dac
.ends slicer

* deskew: seven binary-weighted selectable delays a line (8 ps for the LSB, chains of
* buffers of 64 ps at most, as d_buffer swallows pulses shorter than its delay), code read from the pins.
.subckt deskew cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0 cko_e cko_o vdd vss
abr [cki_e cki_o e6 e5 e4 e3 e2 e1 e0 o6 o5 o4 o3 o2 o1 o0] [ie0 io0 xe6 xe5 xe4 xe3 xe2 xe1 xe0 xo6 xo5 xo4 xo3 xo2 xo1 xo0] beh_adc
.model deskew_d0 d_buffer(rise_delay=8p fall_delay=8p)
.model deskew_d1 d_buffer(rise_delay=16p fall_delay=16p)
.model deskew_d2 d_buffer(rise_delay=32p fall_delay=32p)
.model deskew_d3 d_buffer(rise_delay=64p fall_delay=64p)
.model deskew_d4 d_buffer(rise_delay=64p fall_delay=64p)
.model deskew_d5 d_buffer(rise_delay=64p fall_delay=64p)
.model deskew_d6 d_buffer(rise_delay=64p fall_delay=64p)
ade0_0 ie0 ye0 deskew_d0
ane0 xe0 ne0 beh_inv
aae0 [ie0 ne0] pe0 beh_and
abe0 [ye0 xe0] qe0 beh_and
aoe0 [pe0 qe0] ie1 beh_or
ade1_0 ie1 ye1 deskew_d1
ane1 xe1 ne1 beh_inv
aae1 [ie1 ne1] pe1 beh_and
abe1 [ye1 xe1] qe1 beh_and
aoe1 [pe1 qe1] ie2 beh_or
ade2_0 ie2 ye2 deskew_d2
ane2 xe2 ne2 beh_inv
aae2 [ie2 ne2] pe2 beh_and
abe2 [ye2 xe2] qe2 beh_and
aoe2 [pe2 qe2] ie3 beh_or
ade3_0 ie3 ye3 deskew_d3
ane3 xe3 ne3 beh_inv
aae3 [ie3 ne3] pe3 beh_and
abe3 [ye3 xe3] qe3 beh_and
aoe3 [pe3 qe3] ie4 beh_or
ade4_0 ie4 ye4_0 deskew_d4
ade4_1 ye4_0 ye4 deskew_d4
ane4 xe4 ne4 beh_inv
aae4 [ie4 ne4] pe4 beh_and
abe4 [ye4 xe4] qe4 beh_and
aoe4 [pe4 qe4] ie5 beh_or
ade5_0 ie5 ye5_0 deskew_d5
ade5_1 ye5_0 ye5_1 deskew_d5
ade5_2 ye5_1 ye5_2 deskew_d5
ade5_3 ye5_2 ye5 deskew_d5
ane5 xe5 ne5 beh_inv
aae5 [ie5 ne5] pe5 beh_and
abe5 [ye5 xe5] qe5 beh_and
aoe5 [pe5 qe5] ie6 beh_or
ade6_0 ie6 ye6_0 deskew_d6
ade6_1 ye6_0 ye6_1 deskew_d6
ade6_2 ye6_1 ye6_2 deskew_d6
ade6_3 ye6_2 ye6_3 deskew_d6
ade6_4 ye6_3 ye6_4 deskew_d6
ade6_5 ye6_4 ye6_5 deskew_d6
ade6_6 ye6_5 ye6_6 deskew_d6
ade6_7 ye6_6 ye6 deskew_d6
ane6 xe6 ne6 beh_inv
aae6 [ie6 ne6] pe6 beh_and
abe6 [ye6 xe6] qe6 beh_and
aoe6 [pe6 qe6] ie7 beh_or
ado0_0 io0 yo0 deskew_d0
ano0 xo0 no0 beh_inv
aao0 [io0 no0] po0 beh_and
abo0 [yo0 xo0] qo0 beh_and
aoo0 [po0 qo0] io1 beh_or
ado1_0 io1 yo1 deskew_d1
ano1 xo1 no1 beh_inv
aao1 [io1 no1] po1 beh_and
abo1 [yo1 xo1] qo1 beh_and
aoo1 [po1 qo1] io2 beh_or
ado2_0 io2 yo2 deskew_d2
ano2 xo2 no2 beh_inv
aao2 [io2 no2] po2 beh_and
abo2 [yo2 xo2] qo2 beh_and
aoo2 [po2 qo2] io3 beh_or
ado3_0 io3 yo3 deskew_d3
ano3 xo3 no3 beh_inv
aao3 [io3 no3] po3 beh_and
abo3 [yo3 xo3] qo3 beh_and
aoo3 [po3 qo3] io4 beh_or
ado4_0 io4 yo4_0 deskew_d4
ado4_1 yo4_0 yo4 deskew_d4
ano4 xo4 no4 beh_inv
aao4 [io4 no4] po4 beh_and
abo4 [yo4 xo4] qo4 beh_and
aoo4 [po4 qo4] io5 beh_or
ado5_0 io5 yo5_0 deskew_d5
ado5_1 yo5_0 yo5_1 deskew_d5
ado5_2 yo5_1 yo5_2 deskew_d5
ado5_3 yo5_2 yo5 deskew_d5
ano5 xo5 no5 beh_inv
aao5 [io5 no5] po5 beh_and
abo5 [yo5 xo5] qo5 beh_and
aoo5 [po5 qo5] io6 beh_or
ado6_0 io6 yo6_0 deskew_d6
ado6_1 yo6_0 yo6_1 deskew_d6
ado6_2 yo6_1 yo6_2 deskew_d6
ado6_3 yo6_2 yo6_3 deskew_d6
ado6_4 yo6_3 yo6_4 deskew_d6
ado6_5 yo6_4 yo6_5 deskew_d6
ado6_6 yo6_5 yo6_6 deskew_d6
ado6_7 yo6_6 yo6 deskew_d6
ano6 xo6 no6 beh_inv
aao6 [io6 no6] po6 beh_and
abo6 [yo6 xo6] qo6 beh_and
aoo6 [po6 qo6] io7 beh_or
ado [ie7 io7] [cko_e cko_o] beh_dac
.ends deskew

* clkbuf: compares in with its own RC mean (10 ns), 40 ps to ck0; ck180 its inverse; ck250 = ck0 / 4.
.subckt clkbuf in ck0 ck180 ck250 vdd vss
R1 in m 10k
C1 m vss 1p
Bc c vss V = 0.6 + 0.6 * tanh((v(in) - v(m)) * 100)
abr [c] [cd] beh_adc
ahi one beh_hi
alo zero beh_lo
ab cd c0 clkbuf_dl
.model clkbuf_dl d_buffer(rise_delay=40p fall_delay=40p)
ai cd c180 clkbuf_dli
.model clkbuf_dli d_inverter(rise_delay=40p fall_delay=40p)
at1 one c0 zero zero h1 h1b beh_tff
at2 one h1b zero zero h2 h2b beh_tff
ado [c0 c180 h2] [ck0 ck180 ck250] beh_dac
.ends clkbuf

* des2to8: de retimed on cko, do on cke; pairs shift on cke; words on ck250 = cke / 4.
.subckt des2to8 de do cke cko rstn q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd vss
abr [de do cke cko rstn] [xe xo ce co rn] beh_adc
ahi one beh_hi
alo zero beh_lo
ainv rn rst beh_inv
aae xe co zero zero ae aeb beh_dff
ape ae ce zero zero pe peb beh_dff
apo xo ce zero zero po pob beh_dff
a1e pe ce zero zero s1e s1eb beh_dff
a1o po ce zero zero s1o s1ob beh_dff
a2e s1e ce zero zero s2e s2eb beh_dff
a2o s1o ce zero zero s2o s2ob beh_dff
a3e s2e ce zero zero s3e s3eb beh_dff
a3o s2o ce zero zero s3o s3ob beh_dff
at1 one ce zero rst h1 h1b beh_tff
at2 one h1b zero rst h2 h2b beh_tff
aw0 s3e h2 zero zero w0 w0b beh_dff
aw1 s3o h2 zero zero w1 w1b beh_dff
aw2 s2e h2 zero zero w2 w2b beh_dff
aw3 s2o h2 zero zero w3 w3b beh_dff
aw4 s1e h2 zero zero w4 w4b beh_dff
aw5 s1o h2 zero zero w5 w5b beh_dff
aw6 pe h2 zero zero w6 w6b beh_dff
aw7 po h2 zero zero w7 w7b beh_dff
ado [w0 w1 w2 w3 w4 w5 w6 w7 h2] [q0 q1 q2 q3 q4 q5 q6 q7 ck250] beh_dac
.ends des2to8
