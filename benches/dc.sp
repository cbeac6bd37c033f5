Ovelta dc: 104 cycles at half of positive full scale
* +0.5 V differential; codes.tcl averages the last 100 conversions.

* one reset only: the second pulse lies beyond the run
.param trst2=1
.include converter.inc

* +0.5 V differential, CM 0.5 V
VINP inps 0 0.75
VINN inns 0 0.25

* Beside the codes it prints the mean differential top-node voltage over
* the averaged conversions, top_mean_mv, an analog figure that shows each
* mismatch sample acting where the 100-cycle mean code comes out the same.
.control
set num_threads=1
save v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.tp) v(xadc.tn)
tran 1n 105.5u 0 1n uic
let topdiff = (v(xadc.tp) - v(xadc.tn)) * 1000
meas tran top_mean_mv avg topdiff from=4.25u to=104.25u
echo "top_mean_mv = $&top_mean_mv"
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
