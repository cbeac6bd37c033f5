* Study: telescopic current reuse half circuit, split AC-coupled gates
* (ideal replica biases: tail drop dt, NMOS input drain at dn, PMOS input
* drain at dt+dp below vdd; coupling k from vg to both gates)
.param i0=1.8u nw=10u nl=1u pw=20u pl=0.5u cnw=8u cnl=4u cpw=8u cpl=1u
.param vcm=0.48 dt=0.13 dp=0.13 dn=0.13 k=0.85
VDD vdda 0 {vdd}
VCM vcm 0 {vcm}
* replicas
IRN vdda vbn {i0}
XRN vbn vbn 0 0 sg13_lv_nmos w={nw} l={nl} as=1p ad=1p ps=10u pd=10u
VRNC snc 0 {dn}
IRNC vdda vbnc {i0}
XRNC vbnc vbnc snc 0 sg13_lv_nmos w={cnw} l={cnl} as=1p ad=1p ps=10u pd=10u
VRP sp_r 0 {vdd-dt}
IRP vbp 0 {i0}
XRP vbp vbp sp_r vdda sg13_lv_pmos w={pw} l={pl} as=1p ad=1p ps=10u pd=10u
VRPC spc_r 0 {vdd-dt-dp}
IRPC vbpc 0 {i0}
XRPC vbpc vbpc spc_r vdda sg13_lv_pmos w={cpw} l={cpl} as=1p ad=1p ps=10u pd=10u
* reset half: tail I0, PMOS gate at vbp, NMOS gate = out - (vcm - vbn)
IT vdda spa {i0}
XPA pda vbp spa vdda sg13_lv_pmos w={pw} l={pl} as=1p ad=1p ps=10u pd=10u
XPCA oa vbpc pda vdda sg13_lv_pmos w={cpw} l={cpl} as=1p ad=1p ps=10u pd=10u
XNCA oa vbnc nda 0 sg13_lv_nmos w={cnw} l={cnl} as=1p ad=1p ps=10u pd=10u
XNA nda nga 0 0 sg13_lv_nmos w={nw} l={nl} as=1p ad=1p ps=10u pd=10u
ELS nga 0 vol='v(oa) - v(vcm) + v(vbn)'
* copy half: sp held, both gates moved by k*dv from their reset levels
VSP spb 0 0.9
VDV dv 0 0
VNG0 ng0 0 0.3
EPG pgb 0 vol='v(vbp) + {k}*v(dv)'
ENG ngb 0 vol='v(ng0) + {k}*v(dv)'
XPB pdb pgb spb vdda sg13_lv_pmos w={pw} l={pl} as=1p ad=1p ps=10u pd=10u
XPCB ob vbpc pdb vdda sg13_lv_pmos w={cpw} l={cpl} as=1p ad=1p ps=10u pd=10u
XNCB ob vbnc ndb 0 sg13_lv_nmos w={cnw} l={cnl} as=1p ad=1p ps=10u pd=10u
XNB ndb ngb 0 0 sg13_lv_nmos w={nw} l={nl} as=1p ad=1p ps=10u pd=10u
* gm probe: output held at V_s
VO oc 0 0.5
XPC pdc pgb spb vdda sg13_lv_pmos w={pw} l={pl} as=1p ad=1p ps=10u pd=10u
XPCC oc vbpc pdc vdda sg13_lv_pmos w={cpw} l={cpl} as=1p ad=1p ps=10u pd=10u
XNCC oc vbnc ndc 0 sg13_lv_nmos w={cnw} l={cnl} as=1p ad=1p ps=10u pd=10u
XNC ndc ngb 0 0 sg13_lv_nmos w={nw} l={nl} as=1p ad=1p ps=10u pd=10u
.control
op
let vs = v(oa)
let vsp = v(spa)
let vng = v(nga)
let vbn_ = v(vbn)
let vbp_ = v(vbp)
let vbnc_ = v(vbnc)
let vbpc_ = v(vbpc)
let hdt = v(vdda) - v(spa)
let hpin = v(spa) - v(pda)
let hpc = v(pda) - v(oa)
let hnc = v(oa) - v(nda)
let hnin = v(nda)
alter vsp dc = $&vsp
alter vng0 dc = $&vng
alter vo dc = $&vs
let tdn = vs - 0.2
let tup = vs + 0.2
set s_vs = "$&vs"
set s_tdn = "$&tdn"
set s_tup = "$&tup"
echo "OPS vs=$&vs vbn=$&vbn_ vbp=$&vbp_ vbnc=$&vbnc_ vbpc=$&vbpc_ tail=$&hdt pin=$&hpin pcas=$&hpc ncas=$&hnc nin=$&hnin"
dc vdv -20m 20m 0.05m
let vs = $s_vs
let g = deriv(v(ob))/0.85
let gmv = deriv(i(vo))/0.85
let omin = minimum(v(ob))
let omax = maximum(v(ob))
meas dc vgdn find v(dv) when v(ob)=$s_tdn
meas dc vgup find v(dv) when v(ob)=$s_tup
meas dc vg0 find v(dv) when v(ob)=$s_vs
meas dc g0 find g when v(ob)=$s_vs
meas dc gdn find g when v(ob)=$s_tdn
meas dc gup find g when v(ob)=$s_tup
meas dc gm0 find gmv when v(dv)=0
let edn = abs(vgdn - vg0)*9.8/0.2*100
let eup = abs(vgup - vg0)*9.8/0.2*100
let a0 = db(abs(g0))
let adn = db(abs(gdn))
let aup = db(abs(gup))
let gm_us = abs(gm0)*1e6
echo "RES vs=$&vs gm_us=$&gm_us a0_db=$&a0 adn_db=$&adn aup_db=$&aup err_dn_pct=$&edn err_up_pct=$&eup omin=$&omin omax=$&omax"
.endc
.end
