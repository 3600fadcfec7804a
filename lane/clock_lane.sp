* ashwire clock lane: the forwarded clock as a lane carrying 10101010 through its own ser8 and
* txdrv, the shielded clock trace and its own rx_front, into the slice's clkbuf.
* A level above the cells, .included by the lane deck; not a cell of its own.
* It never idles in mission or calibration: the clock runs through the training sequence's IDLE
* state, and the top ties idle low. The port is there for the lane bench's start only: with the
* driver idle (no line current) the operating point puts out at the clock's mean, so clkbuf's RC
* mean starts settled (model/lane.py releases idle once ser8 toggles, before the first checked word).
.subckt clock_lane ck1g rstn idle ck0 ck180 ck250 vdd_ser vdd_drv vdd_rxf vdd_buf vss
Xtx vdd_ser vss vdd_ser vss vdd_ser vss vdd_ser vss ck1g rstn idle padtx dout ck250tx vdd_ser vdd_drv vss tx_bit
Xpt padtx vss pad_esd
Xch padtx padrx vss chan3mm_clock
Xpr padrx vss pad_esd
Rw_pad padrx padi 1     ; wire estimate: 50 um of wide top metal from the bump
Cw_pad padi vss 10f     ; wire-load estimate: 50 um at 0.2 fF/um
Xfe padi out ref vdd_rxf vss rx_front
Cw_out out vss 10f      ; wire-load estimate: 50 um to clkbuf at 0.2 fF/um
Xbuf out ck0 ck180 ck250 vdd_buf vss clkbuf
.ends clock_lane
