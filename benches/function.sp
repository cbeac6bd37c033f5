Ovelta function: both ends of the -1 dBFS range
* +0.89 V for conversions 0..15, -0.89 V for 16..31; codes.tcl averages the
* last 12 of each.

* one reset only: the second pulse lies beyond the run
.param trst2=1
.include converter.inc

* +-0.89 V differential, CM 0.5 V
VINP inps 0 PWL(0 0.945 16.75u 0.945 16.76u 0.055)
VINN inns 0 PWL(0 0.055 16.75u 0.055 16.76u 0.945)

.control
set num_threads=1
save v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 34.5u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
