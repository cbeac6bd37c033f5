OTA alone: output-to-gate and gate-to-gate capacitances

* The OTA in the copy state (rst low), biased as in benches/ota_alone.sp,
* its outputs forced by sources at the level the reset leaves. Each of the
* four input gates is held at AC ground by a 1 F capacitor to its own drive
* node (dng_p ...): a 1 V test voltage on one output, or on one gate's drive
* node, puts a current j w C into each held gate, so the 1 F hold carries a
* voltage of C / 1 F, and the capacitance reads as the real part of that
* voltage in farads, with its sign (read at 100 kHz, above the DC ties). Device paths count
* too: the coupling through the input and cascode overlaps is part of it,
* and the PMOS gates couple through the shared tail node (about 14 fF
* between pgp and pgn on the schematic at tt), so a layout's share is its
* extracted figure minus the schematic's.
* Printed, in fF (figures without a row):
* - c_op_own_n, c_op_oth_n, c_op_own_p, c_op_oth_p: outp onto the NMOS and
*   PMOS gates of its own side (ngp, pgp) and of the other side (ngn, pgn);
*   c_on_*: the same for outn; d_*: own minus other for each gate type;
* - c_gg_n, c_gg_p: between the P and N side's NMOS gates (ngp, ngn) and
*   PMOS gates (pgp, pgn).

.param aop=0 aon=0 agn=0 agp=0

VDD vdda 0 {vdd}
IREF vdda ibn dc {iref}
XM1 ibn ibn 0 0 sg13_lv_nmos w=1u l=2u
ICM vdda sr dc {iref}
XMRP vcm vcm sr sr sg13_lv_pmos w=0.6u l=0.5u
XMR1 vcm vcm n1 0 sg13_lv_nmos w=0.25u l=2u
XMR2 n1 vcm n2 0 sg13_lv_nmos w=0.25u l=2u
XMR3 n2 vcm n3 0 sg13_lv_nmos w=0.25u l=2u
XMR4 n3 vcm n4 0 sg13_lv_nmos w=0.25u l=2u
XMR5 n4 vcm n5 0 sg13_lv_nmos w=0.25u l=2u
XMR6 n5 vcm n6 0 sg13_lv_nmos w=0.25u l=2u
XMR7 n6 vcm 0 0 sg13_lv_nmos w=0.25u l=2u
XCD vcm 0 cap_cmim w=4.4u l=4.4u

XO vgp vgn outp outn 0 vcm ibn vdda 0 ovelta_ota

* outputs and virtual grounds forced at 0.45 V, the reset level of ota_loop
* at tt (vg sits on out after the reset); the virtual grounds are AC ground
VOP outp 0 dc 0.45 ac {aop}
VON outn 0 dc 0.45 ac {aon}
VGP vgp 0 dc 0.45
VGN vgn 0 dc 0.45

* gate holds and drives; DC levels of the gates as the reset leaves them
CHN_p xo.ngp dng_p 1
CHP_p xo.pgp dpg_p 1
CHN_n xo.ngn dng_n 1
CHP_n xo.pgn dpg_n 1
VDN_p dng_p 0 dc 0 ac {agn}
VDP_p dpg_p 0 dc 0 ac {agp}
VDN_n dng_n 0 dc 0 ac 0
VDP_n dpg_n 0 dc 0 ac 0
ENG_p mng_p outp xo.vbn vcm 1
LNG_p mng_p xo.ngp 1e12
EPG_p mpg_p outp xo.vbp vcm 1
LPG_p mpg_p xo.pgp 1e12
ENG_n mng_n outn xo.vbn vcm 1
LNG_n mng_n xo.ngn 1e12
EPG_n mpg_n outn xo.vbp vcm 1
LPG_n mpg_n xo.pgn 1e12
LCM xo.cmfb xo.pb 1e12
.options noopiter

.control
set num_threads=1
op
* drive outp, then outn, then the P side's NMOS gate, then its PMOS gate
alterparam aop=1
reset
ac lin 1 100k 100k
alterparam aop=0
alterparam aon=1
reset
ac lin 1 100k 100k
alterparam aon=0
alterparam agn=1
reset
ac lin 1 100k 100k
alterparam agn=0
alterparam agp=1
reset
ac lin 1 100k 100k
let c_op_own_n = 1e15*real(ac1.v(xo.ngp)-ac1.v(dng_p))
let c_op_oth_n = 1e15*real(ac1.v(xo.ngn)-ac1.v(dng_n))
let c_op_own_p = 1e15*real(ac1.v(xo.pgp)-ac1.v(dpg_p))
let c_op_oth_p = 1e15*real(ac1.v(xo.pgn)-ac1.v(dpg_n))
let c_on_own_n = 1e15*real(ac2.v(xo.ngn)-ac2.v(dng_n))
let c_on_oth_n = 1e15*real(ac2.v(xo.ngp)-ac2.v(dng_p))
let c_on_own_p = 1e15*real(ac2.v(xo.pgn)-ac2.v(dpg_n))
let c_on_oth_p = 1e15*real(ac2.v(xo.pgp)-ac2.v(dpg_p))
let d_op_n = c_op_own_n - c_op_oth_n
let d_op_p = c_op_own_p - c_op_oth_p
let d_on_n = c_on_own_n - c_on_oth_n
let d_on_p = c_on_own_p - c_on_oth_p
let c_gg_n = 1e15*real(ac3.v(xo.ngn)-ac3.v(dng_n))
let c_gg_p = 1e15*real(ac4.v(xo.pgn)-ac4.v(dpg_n))
foreach f c_op_own_n c_op_oth_n c_op_own_p c_op_oth_p c_on_own_n c_on_oth_n c_on_own_p c_on_oth_p d_op_n d_op_p d_on_n d_on_p c_gg_n c_gg_p
  let v_f = $f
  echo "$f = $&v_f"
end
.endc
.end
