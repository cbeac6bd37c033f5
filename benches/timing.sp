Ovelta timing: sampling edge to the residue switch settled
* Inputs sit on code edges (multiples of one LSB, 62.5 mV, from mid-scale) so
* that the comparator meets small inputs; each conversion's time runs from the
* clock fall at the clk pin to the first time after it that the P-side
* residue plate is within 1 mV of VREF.

* one reset only: the second pulse lies beyond the run
.param trst2=1
.include converter.inc

* code edges 0, +1, -3, +7 LSB, two conversions each
VINP inps 0 PWL(0 0.5 2.75u 0.5 2.76u 0.53125 4.75u 0.53125 4.76u 0.40625
+ 6.75u 0.40625 6.76u 0.71875)
VINN inns 0 PWL(0 0.5 2.75u 0.5 2.76u 0.46875 4.75u 0.46875 4.76u 0.59375
+ 6.75u 0.59375 6.76u 0.28125)

.control
set num_threads=1
save v(clk) v(xadc.bp0) v(vdda) v(vrefs)
tran 0.5n 9u 0 1n uic
let worst = 0
let settled = mean(v(vrefs)) - 1m
let level = mean(v(vdda))/2
foreach k 1 2 3 4 5 6 7 8
  meas tran tf$k when v(clk)=$&level fall=$k
  let start = tf$k
  meas tran tr$k when v(xadc.bp0)=$&settled rise=1 td=$&start
  let tc_ns = (tr$k - tf$k)*1e9
  echo "conversion $k: $&tc_ns ns"
  if tc_ns > worst
    let worst = tc_ns
  end
end
echo "t_conv_ns = $&worst"
.endc
.end
