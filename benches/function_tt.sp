Ovelta function_tt: five-level DC staircase at typical
* Level k holds conversions 20k..20k+19; codes.tcl averages the last 16.

.include converter.inc

* staircase -0.85, -0.45, 0, +0.45, +0.85 V differential, CM 0.5 V
VINP inps 0 PWL(0 0.075 20.75u 0.075 20.76u 0.275 40.75u 0.275 40.76u 0.5
+ 60.75u 0.5 60.76u 0.725 80.75u 0.725 80.76u 0.925)
VINN inns 0 PWL(0 0.925 20.75u 0.925 20.76u 0.725 40.75u 0.725 40.76u 0.5
+ 60.75u 0.5 60.76u 0.275 80.75u 0.275 80.76u 0.075)

.control
set num_threads=1
save v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 101.5u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage totcputime
.endc
.end
