* Study: one current-reuse half circuit (shared-tail DM half), gates on vg
* Reset: vg = out, half tail current I into sp.  Copy half: sp held at its
* reset level, vg swept; error estimate = |vg - V_s| (1/beta) / |out - V_s|
.param i0=2u nw=20u nl=4u pw=40u pl=2u
VDD vdda 0 {vdd}
* reset circuit
IT vdda spa {i0}
XPA oa oa spa vdda sg13_lv_pmos w={pw} l={pl} as=1p ad=1p ps=10u pd=10u
XNA oa oa 0 0 sg13_lv_nmos w={nw} l={nl} as=1p ad=1p ps=10u pd=10u
* copy half circuit
VSP spb 0 0.8
VG gb 0 0.5
XPB ob gb spb vdda sg13_lv_pmos w={pw} l={pl} as=1p ad=1p ps=10u pd=10u
XNB ob gb 0 0 sg13_lv_nmos w={nw} l={nl} as=1p ad=1p ps=10u pd=10u
* gm probe: output held at V_s
VO oc 0 0.5
XPC oc gb spb vdda sg13_lv_pmos w={pw} l={pl} as=1p ad=1p ps=10u pd=10u
XNC oc gb 0 0 sg13_lv_nmos w={nw} l={nl} as=1p ad=1p ps=10u pd=10u
.control
op
let vs = v(oa)
let vsp = v(spa)
let vsg = vsp - vs
alter vsp dc = $&vsp
alter vo dc = $&vs
let lo = vs - 0.2
let hi = vs + 0.2
let tdn = vs - 0.2
let tup = vs + 0.2
set s_vs = "$&vs"
set s_vsg = "$&vsg"
set s_lo = "$&lo"
set s_hi = "$&hi"
set s_tdn = "$&tdn"
set s_tup = "$&tup"
dc vg $s_lo $s_hi 0.2m
let vs = $s_vs
let vsg = $s_vsg
let g = deriv(v(ob))
let omin = minimum(v(ob))
let omax = maximum(v(ob))
echo "RANGE $&omin $&omax"
let gmv = deriv(i(vo))
meas dc vgdn find v(gb) when v(ob)=$s_tdn
meas dc vgup find v(gb) when v(ob)=$s_tup
meas dc vg0 find v(gb) when v(ob)=$s_vs
meas dc g0 find g when v(ob)=$s_vs
meas dc gdn find g when v(ob)=$s_tdn
meas dc gup find g when v(ob)=$s_tup
meas dc gm0 find gmv when v(gb)=$s_vs
let edn = abs(vgdn - vg0)*9.4/0.2*100
let eup = abs(vgup - vg0)*9.4/0.2*100
let a0 = db(abs(g0))
let adn = db(abs(gdn))
let aup = db(abs(gup))
let gm_us = abs(gm0)*1e6
echo "RES vs=$&vs vsg=$&vsg gm_us=$&gm_us a0_db=$&a0 adn_db=$&adn aup_db=$&aup err_dn_pct=$&edn err_up_pct=$&eup"
.endc
.end
