Ovelta power: analog supply plus reference at 1 MS/s
* -1 dBFS (0.891 V) 5 kHz sine; power averaged over conversions 4..13, from
* the clock rise at 5 us to the one at 15 us. Ten cycles hold the figure
* within its margin and cost half the CPU of twenty.

* one reset only: the second pulse lies beyond the run
.param trst2=1
.include converter.inc

* -1 dBFS differential sine, CM 0.5 V
VINP inps 0 SIN(0.5 0.4456 5k)
VINN inns 0 SIN(0.5 -0.4456 5k)

.control
set num_threads=1
save i(VDDA) i(VREFS) v(vdda) v(vrefs)
tran 1n 15u 0 1n uic
let p_supply = -i(VDDA)*v(vdda)
let p_reference = -i(VREFS)*v(vrefs)
meas tran p_a avg p_supply from=5u to=15u
meas tran p_r avg p_reference from=5u to=15u
let p_uw = (p_a + p_r)*1e6
let p_vdda_uw = p_a*1e6
let p_vref_uw = p_r*1e6
echo "p_uw = $&p_uw"
echo "p_vdda_uw = $&p_vdda_uw"
echo "p_vref_uw = $&p_vref_uw"
.endc
.end
