Ovelta function_tt: five-level DC staircase at typical
* Level k holds conversions 12k..12k+11; codes.tcl averages the last 8.

* one reset only: the second pulse lies beyond the run
.param trst2=1
.include converter.inc

* staircase -0.85, -0.45, 0, +0.45, +0.85 V differential, CM 0.5 V
VINP inps 0 PWL(0 0.075 12.75u 0.075 12.76u 0.275 24.75u 0.275 24.76u 0.5
+ 36.75u 0.5 36.76u 0.725 48.75u 0.725 48.76u 0.925)
VINN inns 0 PWL(0 0.925 12.75u 0.925 12.76u 0.725 24.75u 0.725 24.76u 0.5
+ 36.75u 0.5 36.76u 0.275 48.75u 0.275 48.76u 0.075)

.control
set num_threads=1
save v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 61.5u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage trantime traniter
.endc
.end
