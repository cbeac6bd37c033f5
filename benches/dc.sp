Ovelta dc: 104 cycles at half of positive full scale
* +0.5 V differential; codes.tcl averages the last 100 conversions.

* one reset only: the second pulse lies beyond the run
.param trst2=1
.include converter.inc

* +0.5 V differential, CM 0.5 V
VINP inps 0 0.75
VINN inns 0 0.25

.control
set num_threads=1
save v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 105.5u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
