OTA loop gain in copy and reset

* Tian's two runs at each virtual ground: av selects the voltage run, ai the
* current run; sense = -1 excites the differential loop, +1 the common mode
.param av=1 ai=0 sense=-1

* CMFB loop, copy state. The loop lies inside the OTA, so it is read at the
* outputs by Blackman's formula: a common-mode test current (oi) into both
* outputs sees Z_closed, and Z_open with cmfb held by a huge capacitor to vdda
* (hold); shorting the outputs kills the loop, so T = Z_open/Z_closed - 1.
.param oi=0 hold=1e-21

* CDAC top plate, 32 units and 24 fF of wiring
.subckt cdac_load top bot
XU1 top bot cap_cmim w=4.4u l=4.4u
XU2 top bot cap_cmim w=4.4u l=4.4u
XU3 top bot cap_cmim w=4.4u l=4.4u
XU4 top bot cap_cmim w=4.4u l=4.4u
XU5 top bot cap_cmim w=4.4u l=4.4u
XU6 top bot cap_cmim w=4.4u l=4.4u
XU7 top bot cap_cmim w=4.4u l=4.4u
XU8 top bot cap_cmim w=4.4u l=4.4u
XU9 top bot cap_cmim w=4.4u l=4.4u
XU10 top bot cap_cmim w=4.4u l=4.4u
XU11 top bot cap_cmim w=4.4u l=4.4u
XU12 top bot cap_cmim w=4.4u l=4.4u
XU13 top bot cap_cmim w=4.4u l=4.4u
XU14 top bot cap_cmim w=4.4u l=4.4u
XU15 top bot cap_cmim w=4.4u l=4.4u
XU16 top bot cap_cmim w=4.4u l=4.4u
XU17 top bot cap_cmim w=4.4u l=4.4u
XU18 top bot cap_cmim w=4.4u l=4.4u
XU19 top bot cap_cmim w=4.4u l=4.4u
XU20 top bot cap_cmim w=4.4u l=4.4u
XU21 top bot cap_cmim w=4.4u l=4.4u
XU22 top bot cap_cmim w=4.4u l=4.4u
XU23 top bot cap_cmim w=4.4u l=4.4u
XU24 top bot cap_cmim w=4.4u l=4.4u
XU25 top bot cap_cmim w=4.4u l=4.4u
XU26 top bot cap_cmim w=4.4u l=4.4u
XU27 top bot cap_cmim w=4.4u l=4.4u
XU28 top bot cap_cmim w=4.4u l=4.4u
XU29 top bot cap_cmim w=4.4u l=4.4u
XU30 top bot cap_cmim w=4.4u l=4.4u
XU31 top bot cap_cmim w=4.4u l=4.4u
XU32 top bot cap_cmim w=4.4u l=4.4u
XCW top bot cparasitic c=24f
.ends cdac_load

* C_F, four units
.subckt feedback_cap top bot
XU1 top bot cap_cmim w=4.4u l=4.4u
XU2 top bot cap_cmim w=4.4u l=4.4u
XU3 top bot cap_cmim w=4.4u l=4.4u
XU4 top bot cap_cmim w=4.4u l=4.4u
.ends feedback_cap

* C1, 12.5 units
.subckt write_cap_1 top bot
XU1 top bot cap_cmim w=4.4u l=4.4u
XU2 top bot cap_cmim w=4.4u l=4.4u
XU3 top bot cap_cmim w=4.4u l=4.4u
XU4 top bot cap_cmim w=4.4u l=4.4u
XU5 top bot cap_cmim w=4.4u l=4.4u
XU6 top bot cap_cmim w=4.4u l=4.4u
XU7 top bot cap_cmim w=4.4u l=4.4u
XU8 top bot cap_cmim w=4.4u l=4.4u
XU9 top bot cap_cmim w=4.4u l=4.4u
XU10 top bot cap_cmim w=4.4u l=4.4u
XU11 top bot cap_cmim w=4.4u l=4.4u
XU12 top bot cap_cmim w=4.4u l=4.4u
XUH top bot cap_cmim w=4.4u l=2.2u
.ends write_cap_1

* C2, 6.25 units
.subckt write_cap_2 top bot
XU1 top bot cap_cmim w=4.4u l=4.4u
XU2 top bot cap_cmim w=4.4u l=4.4u
XU3 top bot cap_cmim w=4.4u l=4.4u
XU4 top bot cap_cmim w=4.4u l=4.4u
XU5 top bot cap_cmim w=4.4u l=4.4u
XU6 top bot cap_cmim w=4.4u l=4.4u
XUQ top bot cap_cmim w=4.4u l=1.1u
.ends write_cap_2

* One side of the FIR around the OTA, switch states set by DC gate levels.
* The huge inductors give the nodes that the switching leaves floating the DC
* level that the last phase left them at, and are open above a few Hz.
.subckt fir_side x out top_on reset_on write_on write_off vdda vss
XCF x out feedback_cap
XST x top_on top vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCT top vss cdac_load
XSR out reset_on x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW1N out write_on w1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW1P out write_off w1 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC1 w1 vss write_cap_1
XW2N out write_on w2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2P out write_off w2 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC2 w2 vss write_cap_2
LDX x out 1e9
LDT top x 1e9
LDW1 w1 out 1e9
LDW2 w2 out 1e9
.ends fir_side

VDD vdda 0 {vdd}

* copy: top node on the virtual ground, reset open, write caps on
XB_copy ibn_copy vcm_copy vdda 0 ovelta_bias
VM_copy vdda vdo_copy 0
VR_copy rst_copy 0 0
XO_copy gp_copy gn_copy outp_copy outn_copy rst_copy vcm_copy ibn_copy vdo_copy 0 ovelta_ota
* DC path of the floating CMFB node, reached by its flattened name: the SC
* refresh holds cmfb at pb when the outputs sit at vcm
LDC_copy xo_copy.cmfb xo_copy.pb 1e9
VIP_copy xp_copy gp_copy dc 0 ac {av}
IIP_copy 0 xp_copy dc 0 ac {ai}
VIN_copy xn_copy gn_copy dc 0 ac {av*sense}
IIN_copy 0 xn_copy dc 0 ac {ai*sense}
ICP_copy 0 outp_copy dc 0 ac {oi}
ICN_copy 0 outn_copy dc 0 ac {oi}
CHOLD_copy xo_copy.cmfb vdda {hold}
XFP_copy xp_copy outp_copy vdda 0 vdda 0 vdda 0 fir_side
XFN_copy xn_copy outn_copy vdda 0 vdda 0 vdda 0 fir_side

* reset with the top node: write caps off
XB_track ibn_track vcm_track vdda 0 ovelta_bias
VM_track vdda vdo_track 0
VR_track rst_track 0 {vdd}
XO_track gp_track gn_track outp_track outn_track rst_track vcm_track ibn_track vdo_track 0 ovelta_ota
* DC path of the floating CMFB node, reached by its flattened name: the SC
* refresh holds cmfb at pb when the outputs sit at vcm
LDC_track xo_track.cmfb xo_track.pb 1e9
VIP_track xp_track gp_track dc 0 ac {av}
IIP_track 0 xp_track dc 0 ac {ai}
VIN_track xn_track gn_track dc 0 ac {av*sense}
IIN_track 0 xn_track dc 0 ac {ai*sense}
XFP_track xp_track outp_track vdda vdda 0 vdda vdda 0 fir_side
XFN_track xn_track outn_track vdda vdda 0 vdda vdda 0 fir_side

* reset alone (conversion): top node detached, write caps off
XB_conv ibn_conv vcm_conv vdda 0 ovelta_bias
VM_conv vdda vdo_conv 0
VR_conv rst_conv 0 {vdd}
XO_conv gp_conv gn_conv outp_conv outn_conv rst_conv vcm_conv ibn_conv vdo_conv 0 ovelta_ota
* DC path of the floating CMFB node, reached by its flattened name: the SC
* refresh holds cmfb at pb when the outputs sit at vcm
LDC_conv xo_conv.cmfb xo_conv.pb 1e9
VIP_conv xp_conv gp_conv dc 0 ac {av}
IIP_conv 0 xp_conv dc 0 ac {ai}
VIN_conv xn_conv gn_conv dc 0 ac {av*sense}
IIN_conv 0 xn_conv dc 0 ac {ai*sense}
XFP_conv xp_conv outp_conv 0 vdda 0 vdda vdda 0 fir_side
XFN_conv xn_conv outn_conv 0 vdda 0 vdda vdda 0 fir_side


.control
set num_threads=1

* operating point
op
let i_ota_ua = 1e6*i(vm_copy)
let vcm_v = v(vcm_copy)
let ocm_v = 0.5*(v(outp_copy)+v(outn_copy))
echo "i_ota_ua = $&i_ota_ua"
echo "vcm_v = $&vcm_v"
echo "ocm_v = $&ocm_v"

* run differential injection at the virtual grounds
echo "ota_loop: differential runs"
ac dec 40 100 10G
alterparam av=0
alterparam ai=1
reset
ac dec 40 100 10G

* run common-mode injection at the virtual grounds
echo "ota_loop: common-mode runs at the virtual grounds"
alterparam sense=1
alterparam av=1
alterparam ai=0
reset
ac dec 40 100 10G
alterparam av=0
alterparam ai=1
reset
ac dec 40 100 10G

* run the common-mode test current, CMFB closed then held
echo "ota_loop: CMFB loop runs"
alterparam av=0
alterparam ai=0
alterparam oi=1
reset
ac dec 40 100 10G
alterparam hold=1
reset
ac dec 40 100 10G

* take the loaded OTA gain in copy
let a_ol = (ac1.v(outp_copy)-ac1.v(outn_copy))/(ac1.v(gp_copy)-ac1.v(gn_copy))
let a_db = db(a_ol[0])
echo "a_db = $&a_db"

* apply Tian's formula
let d_copy = 2*(ac1.i(vip_copy)*ac2.v(xp_copy) - ac1.v(xp_copy)*ac2.i(vip_copy)) + ac1.v(xp_copy) + ac2.i(vip_copy)
let t_copy = -1/(1 - 1/d_copy)
let d_track = 2*(ac1.i(vip_track)*ac2.v(xp_track) - ac1.v(xp_track)*ac2.i(vip_track)) + ac1.v(xp_track) + ac2.i(vip_track)
let t_track = -1/(1 - 1/d_track)
let d_conv = 2*(ac1.i(vip_conv)*ac2.v(xp_conv) - ac1.v(xp_conv)*ac2.i(vip_conv)) + ac1.v(xp_conv) + ac2.i(vip_conv)
let t_conv = -1/(1 - 1/d_conv)
let d_cm_track = 2*(ac3.i(vip_track)*ac4.v(xp_track) - ac3.v(xp_track)*ac4.i(vip_track)) + ac3.v(xp_track) + ac4.i(vip_track)
let t_cm_track = -1/(1 - 1/d_cm_track)
let d_cm_conv = 2*(ac3.i(vip_conv)*ac4.v(xp_conv) - ac3.v(xp_conv)*ac4.i(vip_conv)) + ac3.v(xp_conv) + ac4.i(vip_conv)
let t_cm_conv = -1/(1 - 1/d_cm_conv)

* take the CMFB loop gain
let t_cmfb = ac6.v(outp_copy)/ac5.v(outp_copy) - 1

* find each crossover and its phase
let m_copy = db(t_copy)
let p_copy = 180/pi*cph(t_copy)
meas ac fu_copy when m_copy=0 fall=1
meas ac ph_copy find p_copy at=fu_copy
let pm_copy = 180 + ph_copy
let m_track = db(t_track)
let p_track = 180/pi*cph(t_track)
meas ac fu_track when m_track=0 fall=1
meas ac ph_track find p_track at=fu_track
let pm_track = 180 + ph_track
let m_conv = db(t_conv)
let p_conv = 180/pi*cph(t_conv)
meas ac fu_conv when m_conv=0 fall=1
meas ac ph_conv find p_conv at=fu_conv
let pm_conv = 180 + ph_conv
let m_cm_track = db(t_cm_track)
let p_cm_track = 180/pi*cph(t_cm_track)
meas ac fu_cm_track when m_cm_track=0 fall=1
meas ac ph_cm_track find p_cm_track at=fu_cm_track
let pm_cm_track = 180 + ph_cm_track
let m_cm_conv = db(t_cm_conv)
let p_cm_conv = 180/pi*cph(t_cm_conv)
meas ac fu_cm_conv when m_cm_conv=0 fall=1
meas ac ph_cm_conv find p_cm_conv at=fu_cm_conv
let pm_cm_conv = 180 + ph_cm_conv
let m_cmfb = db(t_cmfb)
let p_cmfb = 180/pi*cph(t_cmfb)
meas ac fu_cmfb when m_cmfb=0 fall=1
meas ac ph_cmfb find p_cmfb at=fu_cmfb
let cm_pm_deg = 180 + ph_cmfb
let cm_ugf_mhz = fu_cmfb/1e6

* report
let reset_pm_deg = min(pm_track, pm_conv)
let reset_cm_pm_deg = min(pm_cm_track, pm_cm_conv)
let ugf_mhz = fu_copy/1e6
echo "pm_deg = $&pm_copy"
echo "reset_pm_deg = $&reset_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "reset_cm_pm_deg = $&reset_cm_pm_deg"
.endc
.end
