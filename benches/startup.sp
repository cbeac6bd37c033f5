Bias start-up after a supply ramp

* bias under test on a 10 us supply ramp, one ibn mirror as its consumer,
* drain on a PMOS diode as in the OTA tail bias
VDD vdda 0 PWL(0 0 10u {vdd})
VMB vdda vdb 0
XB ibn vcm vdb 0 ovelta_bias
VML vdda dp 0
XLP dl dl dp dp sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL dl ibn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* running copy for the settled value: steady supply and a 1 us bench kick into
* ibn, so that its value does not rest on the start-up under test
VDDR vddr 0 {vdd}
XBR ibnr vcmr vddr 0 ovelta_bias
IKICK 0 ibnr PWL(0 0 0.1u 100n 1u 100n 1.1u 0)
VMLR vddr dpr 0
XLPR dlr dlr dpr dpr sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLR dlr ibnr 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
save i(vml) i(vmlr) i(vmb) v(vcm)
tran 10n 60u 0 20n

* settled values at the end of the run
let n = length(time)
let i_dut = i(vml)
let i_run = i(vmlr)[n-1]
let i_end = i_dut[n-1]
let i_ref_na = 1e9*i_run
let i_ratio = i_end/i_run
let i_bias_ua = 1e6*i(vmb)[n-1]
let vcm_v = v(vcm)[n-1]
echo "i_ref_na = $&i_ref_na"
echo "i_ratio = $&i_ratio"
echo "i_bias_ua = $&i_bias_ua"
echo "vcm_v = $&vcm_v"

* check the running copy against the 200 nA design current. The consumer
* mirror reads about 35% high at its higher drain voltage, and the reference
* spans -25% to +45% over the corners, so 100 to 500 nA is the running window.
let ok = 1
if i_ref_na < 100
  echo "running copy below the design window"
  let ok = 0
end
if i_ref_na > 500
  echo "running copy above the design window"
  let ok = 0
end
if abs(i_ratio - 1) > 0.02
  echo "bias under test did not reach its running current"
  let ok = 0
end

* find the last sample outside the 2% band
let k = n - 1
let t_last = 0
let found = 0
while k > 0
  if found = 0
    if abs(i_dut[k] - i_run) > 0.02*abs(i_run)
      let t_last = time[k]
      let found = 1
    end
  end
  let k = k - 1
  if found = 1
    let k = 0
  end
end
let t_settle_us = 1e6*t_last
if ok = 0
  let t_settle_us = 1000
end
echo "t_settle_us = $&t_settle_us"
.endc
.end
