rx_front_ripple: the eye at out - ref through the 3 mm channel, with and without ripple on the RX supply
* A txdrv sends PRBS7 (x^7 + x^6 + 1, from a 7-stage XSPICE shift register started at all ones,
* 2 Gb/s) into the 3 mm data channel (lane/chan3mm.sp: victim between two aggressors, pad_esd at
* each end). The aggressors are quiet: their drivers sit in the idle state and their far ends go
* into rx_fronts on the same supply as the victim's. Two copies of that link share the one data
* source (din); they differ only in the RX supply (victim and aggressor rx_fronts alike):
*   copy 0 (clean)   {vdd}
*   copy 1 (ripple)  {vdd} + three tones of 10 mV peak each: 103 MHz, 517 MHz and 1.013 GHz
*                    (up to 30 mV peak together; 12.2 mV rms)
* The tones sit off the bit clock's harmonics (2 Gb/s / 20, / 4 and / 2 would be 100, 500 and
* 1000 MHz), so the ripple's phase drifts against the data and every bit meets every phase over
* the run. The TX supply is clean. out and ref carry 25 fF each (as in rx_front_ac).
* The deck writes ref - out of each copy and din to ripple.dat; the post script
* (benches/rx_front_ripple_eye.py) reads the bits from din, checks them against PRBS7, and measures
* each copy's eye with the lane's eye measure (model/lane.py, Waves.eye) over the 127 bits launched
* from 6 ns on. Figures: eye_height_mv_clean, eye_width_ui_clean, eye_height_mv_ripple,
* eye_width_ui_ripple, and eye_loss_mv_ripple, the height the ripple takes from the clean eye.
* The supply rejection per tone is rx_front_ac's psr_vdd_* figures (out - ref per volt of vdd).
* The analog cells start from their operating point (ngspice's .tran op); the ripple starts at 0.

.include $ROOT/lane/chan3mm.sp

* ---- data: 2 GHz bit clock into a 7-stage shift register (1 ps XSPICE delays), q7 out ----
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
.model xor1 d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30e-12 t_fall=30e-12)
Vck cka 0 PULSE(0 1 250p 1p 1p 249p 500p)
Ack [cka] [ckd] adc1
Afb [q6 q7] fb xor1
Aq1 fb ckd NULL NULL q1 NULL dff1
Aq2 q1 ckd NULL NULL q2 NULL dff1
Aq3 q2 ckd NULL NULL q3 NULL dff1
Aq4 q3 ckd NULL NULL q4 NULL dff1
Aq5 q4 ckd NULL NULL q5 NULL dff1
Aq6 q5 ckd NULL NULL q6 NULL dff1
Aq7 q6 ckd NULL NULL q7 NULL dff1
Adac [q7] [dinu] dac1
Edin din 0 dinu 0 {vdd}
Vtx vtx 0 {vdd}

* ---- RX supplies ----
Vr0 vr0 0 {vdd}
Vr1a vr1 vr1b SIN(0 10m 103meg 0)
Vr1b vr1b vr1c SIN(0 10m 517meg 0)
Vr1c vr1c 0 SIN({vdd} 10m 1.013g 0)

* ---- one link a copy: txdrv, pads, channel, pads, rx_front ----
.subckt ripple_link din vtx vrx out ref
Xt din 0 ptx vtx 0 txdrv
Xa1 0 vtx pa1 vtx 0 txdrv
Xa2 0 vtx pa2 vtx 0 txdrv
Xe1 pa1 0 pad_esd
Xe2 ptx 0 pad_esd
Xe3 pa2 0 pad_esd
Xch pa1 ptx pa2 ra1 prx ra2 0 chan3mm_data
Xe4 ra1 0 pad_esd
Xe5 prx 0 pad_esd
Xe6 ra2 0 pad_esd
Xr prx out ref vrx 0 rx_front
Xra1 ra1 oa1 rfa1 vrx 0 rx_front
Xra2 ra2 oa2 rfa2 vrx 0 rx_front
Co out 0 25f
Cr ref 0 25f
.ends ripple_link
Xl0 din vtx vr0 out0 ref0 ripple_link
Xl1 din vtx vr1 out1 ref1 ripple_link

.tran 5p 72n 0 10p
.control
run
let d0 = v(ref0) - v(out0)
let d1 = v(ref1) - v(out1)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(din) d0 d1
echo "ripple_run_done = 1"
.endc
.end
