OTA loop gain in copy and reset

* Tian's two runs at each virtual ground: av selects the voltage run, ai the
* current run; sense = -1 excites the differential loop, +1 the common mode
.param av=1 ai=0 sense=-1

* CMFB loop, copy state. The loop lies inside the OTA, so it is read at the
* outputs by Blackman's formula: a common-mode test current (oi) into both
* outputs sees Z_closed, and Z_open with cmfb held by a huge capacitor to vdda
* (hold); shorting the outputs kills the loop, so T = Z_open/Z_closed - 1.
.param oi=0 hold=1e-21

* Whole reset loops. Every path of a reset loop leaves from the OTA output:
* through the FIR's reset switch to the virtual ground and its coupling
* capacitors, and through the flying level shifts inside the OTA, and both
* return through the input gates. So the whole loop is read at the outputs
* by Blackman's formula as for the CMFB: a test current (ri, rsense = -1
* differential, +1 common mode) into the outputs of the reset instances
* sees Z_closed, and Z_open with the four input gates held by huge
* capacitors to vss (ghold), which kills every path; T = Z_open/Z_closed - 1.
.param ri=0 rsense=-1 ghold=1e-21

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




* The real FIR cell around the OTA, its switches set by DC control levels
* for each state; the CDAC top plate (with its wiring) is a bench load on
* tp/tn. Controls (FIR: ts rst s1 s2a s2b w1 w2a w2b, OTA: rst):
*   copy:  top switch on, reset off, C1 and C2a written (w1 = w2a = 1)
*   track: top switch on, reset on, no write (unity reset with the top node)
*   conv:  top switch off, reset on, C1 and C2a on the outputs (w1 = w2a = 1:
*          the write caps charge to the reset level through the conversion)
* The loop is broken between the FIR's virtual ground node (xp, xn) and the
* OTA's input (gp, gn).
* DC levels of the charge-storing nodes (an .ac needs an operating point,
* and these nodes have no DC path): huge inductors (open above a few Hz)
* give each the DC level that the switching leaves it at, nothing else
* (1e12 H: 6e14 Ohm at 100 Hz, so they leave the loop alone)
* - reset states: each flying level-shift capacitor of the OTA holds the
*   voltage its copy-phase switches put on it (vcm - vbn, vcm - vbp), by a
*   VCVS in series with an inductor across it;
* - copy state: the OTA input gates start where the reset leaves them,
*   out - (vcm - vbn) and out - (vcm - vbp) (the flying shifts), and the
*   FIR's virtual grounds at the outputs (the reset shorted them);
* - copy state: the CMFB node (the PMOS tail gate) starts where its reset
*   switch left it, on pb (the OTA's reset-type CMFB parks it there while
*   rst is high); the tie is DC only, the CMFB loop is whole in AC, and the
*   Blackman run holds the node in AC only.

VDD vdda 0 {vdd}

* copy
XB_copy ibn_copy vcm_copy vdda 0 ovelta_bias
VM_copy vdda vdo_copy 0
VR_copy rst_copy 0 0
XO_copy gp_copy gn_copy outp_copy outn_copy rst_copy vcm_copy ibn_copy vdo_copy 0 ovelta_ota
XF_copy tp_copy tn_copy xp_copy xn_copy outp_copy outn_copy vdda rst_copy 0 0 0 vdda vdda 0 son_copy sdone_copy vdda 0 ovelta_fir
XTP_copy tp_copy 0 cdac_load
XTN_copy tn_copy 0 cdac_load
VIP_copy xp_copy gp_copy dc 0 ac {av}
IIP_copy 0 xp_copy dc 0 ac {ai}
VIN_copy xn_copy gn_copy dc 0 ac {av*sense}
IIN_copy 0 xn_copy dc 0 ac {ai*sense}
ICP_copy 0 outp_copy dc 0 ac {oi}
ICN_copy 0 outn_copy dc 0 ac {oi}
* Blackman's open-loop run: a huge capacitor holds the CMFB node in AC only
CHOLD_copy xo_copy.cmfb vdda {hold}

* reset with the top node (tracking)
XB_track ibn_track vcm_track vdda 0 ovelta_bias
VM_track vdda vdo_track 0
VR_track rst_track 0 {vdd}
XO_track gp_track gn_track outp_track outn_track rst_track vcm_track ibn_track vdo_track 0 ovelta_ota
XF_track tp_track tn_track xp_track xn_track outp_track outn_track vdda rst_track 0 0 0 0 0 0 son_track sdone_track vdda 0 ovelta_fir
XTP_track tp_track 0 cdac_load
XTN_track tn_track 0 cdac_load
VIP_track xp_track gp_track dc 0 ac {av}
IIP_track 0 xp_track dc 0 ac {ai}
VIN_track xn_track gn_track dc 0 ac {av*sense}
IIN_track 0 xn_track dc 0 ac {ai*sense}
IOP_track 0 outp_track dc 0 ac {ri}
ION_track 0 outn_track dc 0 ac {ri*rsense}

* reset alone (conversion): top node detached
XB_conv ibn_conv vcm_conv vdda 0 ovelta_bias
VM_conv vdda vdo_conv 0
VR_conv rst_conv 0 {vdd}
XO_conv gp_conv gn_conv outp_conv outn_conv rst_conv vcm_conv ibn_conv vdo_conv 0 ovelta_ota
XF_conv tp_conv tn_conv xp_conv xn_conv outp_conv outn_conv 0 rst_conv 0 0 0 vdda vdda 0 son_conv sdone_conv vdda 0 ovelta_fir
XTP_conv tp_conv 0 cdac_load
XTN_conv tn_conv 0 cdac_load
VIP_conv xp_conv gp_conv dc 0 ac {av}
IIP_conv 0 xp_conv dc 0 ac {ai}
VIN_conv xn_conv gn_conv dc 0 ac {av*sense}
IIN_conv 0 xn_conv dc 0 ac {ai*sense}
IOP_conv 0 outp_conv dc 0 ac {ri}
ION_conv 0 outn_conv dc 0 ac {ri*rsense}

* charge left on the flying level shifts (reset states)
EFN_track_p xo_track.fap mfn_track_p vcm_track xo_track.vbn 1
LFN_track_p mfn_track_p xo_track.fbp 1e12
EFP_track_p xo_track.fap mfp_track_p vcm_track xo_track.vbp 1
LFP_track_p mfp_track_p xo_track.fcp 1e12
EFN_track_n xo_track.fan mfn_track_n vcm_track xo_track.vbn 1
LFN_track_n mfn_track_n xo_track.fbn 1e12
EFP_track_n xo_track.fan mfp_track_n vcm_track xo_track.vbp 1
LFP_track_n mfp_track_n xo_track.fcn 1e12
EFN_conv_p xo_conv.fap mfn_conv_p vcm_conv xo_conv.vbn 1
LFN_conv_p mfn_conv_p xo_conv.fbp 1e12
EFP_conv_p xo_conv.fap mfp_conv_p vcm_conv xo_conv.vbp 1
LFP_conv_p mfp_conv_p xo_conv.fcp 1e12
EFN_conv_n xo_conv.fan mfn_conv_n vcm_conv xo_conv.vbn 1
LFN_conv_n mfn_conv_n xo_conv.fbn 1e12
EFP_conv_n xo_conv.fan mfp_conv_n vcm_conv xo_conv.vbp 1
LFP_conv_n mfp_conv_n xo_conv.fcn 1e12

* the FIR's write caps (off in reset) and a detached top node keep the
* level they were left at
LWc2b_copy_p xf_copy.c2bp outp_copy 1e12
LWc2b_copy_n xf_copy.c2bn outn_copy 1e12
LWc1_track_p xf_track.c1p outp_track 1e12
LWc2a_track_p xf_track.c2ap outp_track 1e12
LWc2b_track_p xf_track.c2bp outp_track 1e12
LWc1_track_n xf_track.c1n outn_track 1e12
LWc2a_track_n xf_track.c2an outn_track 1e12
LWc2b_track_n xf_track.c2bn outn_track 1e12
LWc1_conv_p xf_conv.c1p outp_conv 1e12
LWc2a_conv_p xf_conv.c2ap outp_conv 1e12
LWc2b_conv_p xf_conv.c2bp outp_conv 1e12
LWc1_conv_n xf_conv.c1n outn_conv 1e12
LWc2a_conv_n xf_conv.c2an outn_conv 1e12
LWc2b_conv_n xf_conv.c2bn outn_conv 1e12
LTP_conv tp_conv xp_conv 1e9
LTN_conv tn_conv xn_conv 1e9
* the FIR's reset gate holds itself closed while the write switches are on,
* a latch with two DC solutions; this tie gives the operating point the
* closed one that the switching leaves (at DC only, as above)
LRX_conv xf_conv.rstx vdda 1e12

* copy state starts from the levels that the reset leaves
ENG_copy_p mng_copy_p outp_copy xo_copy.vbn vcm_copy 1
LNG_copy_p mng_copy_p xo_copy.ngp 1e12
EPG_copy_p mpg_copy_p outp_copy xo_copy.vbp vcm_copy 1
LPG_copy_p mpg_copy_p xo_copy.pgp 1e12
LVG_copy_p xp_copy outp_copy 1e12
ENG_copy_n mng_copy_n outn_copy xo_copy.vbn vcm_copy 1
LNG_copy_n mng_copy_n xo_copy.ngn 1e12
EPG_copy_n mpg_copy_n outn_copy xo_copy.vbp vcm_copy 1
LPG_copy_n mpg_copy_n xo_copy.pgn 1e12
LVG_copy_n xn_copy outn_copy 1e12
LCM_copy xo_copy.cmfb xo_copy.pb 1e12
* No nodesets: with the DC ties above every charge-storing node and the
* reset latch have their level, and the Newton solve finds the one operating
* point from the default start at every corner of the limits and of the
* crossings. Nodesets (outputs at 0.45 V, the latch chain, rsti, and each
* bias at ibn 0.24, pg 0.85, vcm 0.49 V) made it fail at ss with bcs
* passives (NaN from the first gmin step, trouble at ibn_copy), where the
* bias runs at ibn 0.305, pg 0.668, vcm 0.542 V (doc/design_failures.md).
* The solve starts with gmin stepping (noopiter): the plain Newton solve
* from zero ran into NaN at tt once the FIR cell had its sdone gates, with
* the same operating point otherwise (doc/design_failures.md).
.options noopiter

* gate holds of the whole reset loop runs (no DC through them)
CGN_track_p xo_track.ngp 0 {ghold}
CGP_track_p xo_track.pgp 0 {ghold}
CGN_track_n xo_track.ngn 0 {ghold}
CGP_track_n xo_track.pgn 0 {ghold}
CGN_conv_p xo_conv.ngp 0 {ghold}
CGP_conv_p xo_conv.pgp 0 {ghold}
CGN_conv_n xo_conv.ngn 0 {ghold}
CGP_conv_n xo_conv.pgn 0 {ghold}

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
let ngp_v = v(xo_copy.ngp)
let pgp_v = v(xo_copy.pgp)
let cmfb_v = v(xo_copy.cmfb)
let outp_tr = v(outp_track)
let ngp_tr = v(xo_track.ngp)
echo "op copy: ngp $&ngp_v pgp $&pgp_v cmfb $&cmfb_v; track: outp $&outp_tr ngp $&ngp_tr"
* headroom of each stacked device at the reset level (copy instance)
let h_tail = v(vdda) - v(xo_copy.sp)
let h_pin = v(xo_copy.sp) - v(xo_copy.pdp)
let h_pcas = v(xo_copy.pdp) - v(outp_copy)
let h_ncas = v(outp_copy) - v(xo_copy.ndp)
let h_nin = v(xo_copy.ndp)
echo "headroom: tail $&h_tail pin $&h_pin pcas $&h_pcas ncas $&h_ncas nin $&h_nin"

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

* run the whole reset loops: differential test current, closed then with
* the gates held, then the same in common mode
echo "ota_loop: whole reset loop runs"
alterparam oi=0
alterparam hold=1e-21
alterparam ri=1
reset
ac dec 40 100 10G
alterparam ghold=1
reset
ac dec 40 100 10G
alterparam rsense=1
alterparam ghold=1e-21
reset
ac dec 40 100 10G
alterparam ghold=1
reset
ac dec 40 100 10G

* take the loaded OTA gain in copy
let a_ol = (ac1.v(outp_copy)-ac1.v(outn_copy))/(ac1.v(gp_copy)-ac1.v(gn_copy))
* read at 1 kHz: below the open-loop pole, above the hold inductors
let a_ol_db = db(a_ol)
meas ac a_db find a_ol_db at=1k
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

* take the whole reset loop gains (differential: outp - outn over the
* test current pair; common mode: outp)
let t_rw_track = (ac8.v(outp_track)-ac8.v(outn_track))/(ac7.v(outp_track)-ac7.v(outn_track)) - 1
let t_rw_conv = (ac8.v(outp_conv)-ac8.v(outn_conv))/(ac7.v(outp_conv)-ac7.v(outn_conv)) - 1
let t_rw_cm_track = ac10.v(outp_track)/ac9.v(outp_track) - 1
let t_rw_cm_conv = ac10.v(outp_conv)/ac9.v(outp_conv) - 1

* find each crossover and its phase: pm_X for each loop gain t_X
foreach loop copy track conv cm_track cm_conv cmfb rw_track rw_conv rw_cm_track rw_cm_conv
  let m_$loop = db(t_$loop)
  let p_$loop = 180/pi*cph(t_$loop)
  meas ac fu_$loop when m_$loop=0 fall=1
  meas ac ph_$loop find p_$loop at=fu_$loop
  let pm_$loop = 180 + ph_$loop
end
let cm_pm_deg = pm_cmfb
let cm_ugf_mhz = fu_cmfb/1e6

* report: the reset margins are the worse of the break at the virtual
* ground and the whole loop at the outputs, each with and without the top
* node
let reset_vg_pm_deg = min(pm_track, pm_conv)
let reset_whole_pm_deg = min(pm_rw_track, pm_rw_conv)
let reset_pm_deg = min(reset_vg_pm_deg, reset_whole_pm_deg)
let reset_cm_pm_deg = min(min(pm_cm_track, pm_cm_conv), min(pm_rw_cm_track, pm_rw_cm_conv))
echo "reset_vg_pm_deg = $&reset_vg_pm_deg"
echo "reset_whole_pm_deg = $&reset_whole_pm_deg"
echo "reset_whole_pm: track $&pm_rw_track at $&fu_rw_track Hz, conv $&pm_rw_conv at $&fu_rw_conv Hz"
echo "reset_whole_cm_pm: track $&pm_rw_cm_track at $&fu_rw_cm_track Hz, conv $&pm_rw_cm_conv at $&fu_rw_cm_conv Hz"
let ugf_mhz = fu_copy/1e6
echo "pm_deg = $&pm_copy"
echo "reset_pm_deg = $&reset_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "reset_cm_pm_deg = $&reset_cm_pm_deg"
.endc
.end
