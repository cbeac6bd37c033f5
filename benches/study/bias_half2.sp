* Study: the OTA's bias branches (real devices, from ovelta_bias's ibn) and
* one DM half stack in reset (tail current ideal, out held at vcm by the
* ideal level shift), printing each stacked device's headroom
.include /work/main/cells/ovelta_bias.spice
.param dpw=1.1u dpl=0.5u dpcw=0.44u dpcl=1u dncw=0.15u dncl=6u itail=3.6u rpl=7u rpcl=14u
VDD vdda 0 {vdd}
XB ibn vcm vdda 0 ovelta_bias
XB1 pb ibn 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2 vbp ibn 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3 vbpc ibn 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDT pb pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP sdp 0 vdda vdda sg13_lv_pmos w=0.15u l={rpl} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDP vbp vbp sdp vdda sg13_lv_pmos w={dpw} l={dpl} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRPC sdpc 0 vdda vdda sg13_lv_pmos w=0.15u l={rpcl} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDPC vbpc vbpc sdpc vdda sg13_lv_pmos w={dpcw} l={dpcl} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB4 vbn pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB5 vbnc pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDN vbn vbn 0 0 sg13_lv_nmos w=0.56u l=1u as=0.19p ad=0.19p ps=1.8u pd=1.8u
XDNC vbnc vbnc 0 0 sg13_lv_nmos w={dncw} l={dncl} as=0.051p ad=0.051p ps=0.98u pd=0.98u
* tail at pb (as the CMFB leaves it), two sides
XMT sp pb vdda vdda sg13_lv_pmos w=18u l=1u as=6.12p ad=6.12p ps=36.68u pd=36.68u
XPI1 pd1 vbp sp vdda sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPC1 o1 vbpc pd1 vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNC1 o1 vbnc nd1 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNI1 nd1 ng1 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPI2 pd2 vbp sp vdda sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPC2 o2 vbpc pd2 vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNC2 o2 vbnc nd2 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNI2 nd2 ng2 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* reset: NMOS gate = out - (vcm - vbn)
E1 ng1 0 vol='v(o1) - v(vcm) + v(vbn)'
E2 ng2 0 vol='v(o2) - v(vcm) + v(vbn)'
.control
op
let tail = v(vdda) - v(sp)
let pin = v(sp) - v(pd1)
let pcas = v(pd1) - v(o1)
let ncas = v(o1) - v(nd1)
let nin = v(nd1)
let out = v(o1)
let vcm_ = v(vcm)
let i_ua = -i(vdd)*1e6
let vbp_ = v(vbp)
let vbpc_ = v(vbpc)
let vbnc_ = v(vbnc)
let vbn_ = v(vbn)
let pb_ = v(pb)
let ng_ = v(ng1)
echo "RES vcm=$&vcm_ out=$&out tail=$&tail pin=$&pin pcas=$&pcas ncas=$&ncas nin=$&nin vbp=$&vbp_ vbpc=$&vbpc_ vbn=$&vbn_ vbnc=$&vbnc_ pb=$&pb_ ng=$&ng_ i_ua=$&i_ua"
.endc
.end
