OTA alone: loaded open-loop gain in the copy configuration

* The OTA cell is the only library cell here. Everything around it is kit
* devices on the bench, as the FIR and the CDAC draw them in the copy state
* (top switch on, reset off, C1 and C2a written, C2b and the sum switches
* off):
* - each virtual ground carries C_F (3.81 units of cap_cmim to the output,
*   cells/ovelta_fir.spice), the reset switch pair (off) to the output, and
*   the top switch pair (on) to the top node;
* - each top node carries the CDAC top plate, 32 units and 24 fF of wiring
*   (as benches/ota_loop.sp), and three sum switches (off) to C1 of the other
*   side and C2a and C2b of this side;
* - each output carries C1 (11.99 units) and C2a (5.82) through their write
*   switch pairs (on) and C2b (5.82) through its pair (off).
* Switch gates sit on the rails, as the FIR's drivers leave them.
* Bias: a bench current iref into a kit diode gives ibn, as the bias cell's
* reference diode; vcm comes from a second iref through the bias cell's
* replica input pair (kit devices, same sizes), so the OTA sees the levels of
* the bias cell without its reference. iref is set for each corner in
* signoff/ovelta_ota.toml (205, 153 and 303 nA at tt, slow and fast) so
* that the OTA draws within 1% of its current in ota_loop; the values were
* found by matching that current, not read from the bias cell.
* The loop is broken between the virtual ground (xp, xn) and the OTA input
* (gp, gn); a differential test voltage there gives the gain, read at 1 kHz
* (below the open-loop pole, above the hold inductors).

VDD vdda 0 {vdd}

* bias from bench currents through kit devices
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

* the OTA in the copy state (rst low), its current through VM
VM vdda vdo 0
XO gp gn outp outn 0 vcm ibn vdo 0 ovelta_ota

* one side's load: virtual ground x, output o, top node t, the other side's
* C1 plate c1o (its sum switch lands on this side's top node)
.subckt side_load x o t c1 c1o vdda
* C_F, 3.81 units
XCF0 x o cap_cmim w=4.4u l=4.4u
XCF1 x o cap_cmim w=4.4u l=4.4u
XCF2 x o cap_cmim w=4.4u l=4.4u
XCF3 x o cap_cmim w=4.4u l=3.555u
* reset switch pair, off
XRS x 0 o 0 sg13_lv_nmos w=1u l=0.13u
XRSP o vdda x vdda sg13_lv_pmos w=2u l=0.13u ng=2
* top switch pair, on
XTS t vdda x 0 sg13_lv_nmos w=3u l=0.13u ng=2
XTSP t 0 x vdda sg13_lv_pmos w=6u l=0.13u ng=2
* CDAC top plate, 32 units and 24 fF of wiring
XU1 t 0 cap_cmim w=4.4u l=4.4u
XU2 t 0 cap_cmim w=4.4u l=4.4u
XU3 t 0 cap_cmim w=4.4u l=4.4u
XU4 t 0 cap_cmim w=4.4u l=4.4u
XU5 t 0 cap_cmim w=4.4u l=4.4u
XU6 t 0 cap_cmim w=4.4u l=4.4u
XU7 t 0 cap_cmim w=4.4u l=4.4u
XU8 t 0 cap_cmim w=4.4u l=4.4u
XU9 t 0 cap_cmim w=4.4u l=4.4u
XU10 t 0 cap_cmim w=4.4u l=4.4u
XU11 t 0 cap_cmim w=4.4u l=4.4u
XU12 t 0 cap_cmim w=4.4u l=4.4u
XU13 t 0 cap_cmim w=4.4u l=4.4u
XU14 t 0 cap_cmim w=4.4u l=4.4u
XU15 t 0 cap_cmim w=4.4u l=4.4u
XU16 t 0 cap_cmim w=4.4u l=4.4u
XU17 t 0 cap_cmim w=4.4u l=4.4u
XU18 t 0 cap_cmim w=4.4u l=4.4u
XU19 t 0 cap_cmim w=4.4u l=4.4u
XU20 t 0 cap_cmim w=4.4u l=4.4u
XU21 t 0 cap_cmim w=4.4u l=4.4u
XU22 t 0 cap_cmim w=4.4u l=4.4u
XU23 t 0 cap_cmim w=4.4u l=4.4u
XU24 t 0 cap_cmim w=4.4u l=4.4u
XU25 t 0 cap_cmim w=4.4u l=4.4u
XU26 t 0 cap_cmim w=4.4u l=4.4u
XU27 t 0 cap_cmim w=4.4u l=4.4u
XU28 t 0 cap_cmim w=4.4u l=4.4u
XU29 t 0 cap_cmim w=4.4u l=4.4u
XU30 t 0 cap_cmim w=4.4u l=4.4u
XU31 t 0 cap_cmim w=4.4u l=4.4u
XU32 t 0 cap_cmim w=4.4u l=4.4u
CW t 0 24f
* C1, 11.99 units, written (switch pair on)
XC1_0 c1 0 cap_cmim w=4.4u l=4.4u
XC1_1 c1 0 cap_cmim w=4.4u l=4.4u
XC1_2 c1 0 cap_cmim w=4.4u l=4.4u
XC1_3 c1 0 cap_cmim w=4.4u l=4.4u
XC1_4 c1 0 cap_cmim w=4.4u l=4.4u
XC1_5 c1 0 cap_cmim w=4.4u l=4.4u
XC1_6 c1 0 cap_cmim w=4.4u l=4.4u
XC1_7 c1 0 cap_cmim w=4.4u l=4.4u
XC1_8 c1 0 cap_cmim w=4.4u l=4.4u
XC1_9 c1 0 cap_cmim w=4.4u l=4.4u
XC1_10 c1 0 cap_cmim w=4.4u l=4.4u
XC1_P c1 0 cap_cmim w=4.4u l=4.355u
XWC1 c1 vdda o 0 sg13_lv_nmos w=1u l=0.13u
XWC1P o 0 c1 vdda sg13_lv_pmos w=2u l=0.13u ng=2
* C2a, 5.82 units, written (switch pair on)
XCA0 c2a 0 cap_cmim w=4.4u l=4.4u
XCA1 c2a 0 cap_cmim w=4.4u l=4.4u
XCA2 c2a 0 cap_cmim w=4.4u l=4.4u
XCA3 c2a 0 cap_cmim w=4.4u l=4.4u
XCA4 c2a 0 cap_cmim w=4.4u l=4.4u
XCA_P c2a 0 cap_cmim w=4.4u l=3.59u
XWCA c2a vdda o 0 sg13_lv_nmos w=1u l=0.13u
XWCAP o 0 c2a vdda sg13_lv_pmos w=2u l=0.13u ng=2
* C2b, 5.82 units, not written (switch pair off)
XCB0 c2b 0 cap_cmim w=4.4u l=4.4u
XCB1 c2b 0 cap_cmim w=4.4u l=4.4u
XCB2 c2b 0 cap_cmim w=4.4u l=4.4u
XCB3 c2b 0 cap_cmim w=4.4u l=4.4u
XCB4 c2b 0 cap_cmim w=4.4u l=4.4u
XCB_P c2b 0 cap_cmim w=4.4u l=3.59u
XWCB c2b 0 o 0 sg13_lv_nmos w=1u l=0.13u
XWCBP o vdda c2b vdda sg13_lv_pmos w=2u l=0.13u ng=2
* sum switch pairs, off: the other side's C1, this side's C2a and C2b
XS1 t 0 c1o 0 sg13_lv_nmos w=3u l=0.13u ng=2
XS1P t vdda c1o vdda sg13_lv_pmos w=6u l=0.13u ng=2
XSA t 0 c2a 0 sg13_lv_nmos w=3u l=0.13u ng=2
XSAP t vdda c2a vdda sg13_lv_pmos w=6u l=0.13u ng=2
XSB t 0 c2b 0 sg13_lv_nmos w=3u l=0.13u ng=2
XSBP t vdda c2b vdda sg13_lv_pmos w=6u l=0.13u ng=2
* DC levels of the nodes that hold charge (open above a few Hz): the
* virtual ground and the top node start where the reset left them (on the
* output), C2b keeps the level it was left at
LX x o 1e12
LCB c2b o 1e12
.ends side_load

XLP xp outp tp c1p c1n vdda side_load
XLN xn outn tn c1n c1p vdda side_load

* differential test voltage at the break
VIP xp gp dc 0 ac 1
VIN xn gn dc 0 ac -1

* DC levels the reset leaves on the OTA's input gates (out - (vcm - vbn),
* out - (vcm - vbp), by the flying level shifts) and on the CMFB node (pb),
* as in benches/ota_loop.sp; DC only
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
let i_ota_ua = 1e6*i(vm)
let vcm_v = v(vcm)
let ocm_v = 0.5*(v(outp)+v(outn))
echo "i_ota_ua = $&i_ota_ua"
echo "vcm_v = $&vcm_v"
echo "ocm_v = $&ocm_v"
let h_tail = v(vdda) - v(xo.sp)
let h_pin = v(xo.sp) - v(xo.pdp)
let h_pcas = v(xo.pdp) - v(outp)
let h_ncas = v(outp) - v(xo.ndp)
let h_nin = v(xo.ndp)
echo "headroom: tail $&h_tail pin $&h_pin pcas $&h_pcas ncas $&h_ncas nin $&h_nin"
ac dec 40 100 1G
let a_ol = (v(outp)-v(outn))/(v(gp)-v(gn))
let a_ol_db = db(a_ol)
meas ac a_db find a_ol_db at=1k
echo "a_db = $&a_db"
.endc
.end
