* Study: ibn current of ovelta_bias at a corner (1u/2u mirror)
.include /work/main/cells/ovelta_bias.spice
VDD vdda 0 {vdd}
XB ibn vcm vdda 0 ovelta_bias
VM m 0 0.5
XM m ibn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
op
let i_na = -i(vm)*1e9
let ib_ua = -i(vdd)*1e6
let vcm_ = v(vcm)
echo "RES ibn_na=$&i_na bias_ua=$&ib_ua vcm=$&vcm_"
.endc
.end
