* ashwire TX bit: one lane's serialiser and driver (data bit, or the clock lane with d = 10101010).
* A level above the cells, .included by the lane deck; not a cell of its own.
* Each block has its own supply port, so the lane can take its energy apart.
.subckt tx_bit d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn idle pad dout ck250 vdd_ser vdd_drv vss
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstn dout ck250 vdd_ser vss ser8
Cw_dout dout vss 4f     ; wire-load estimate: 20 um from ser8 to txdrv at 0.2 fF/um
Xdrv dout idle padi vdd_drv vss txdrv
Cw_pad padi vss 10f     ; wire-load estimate: 50 um from txdrv to the bump at 0.2 fF/um
Rw_pad padi pad 1       ; wire estimate: the same 50 um of wide top metal
.ends tx_bit
