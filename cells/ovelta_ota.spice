* Ovelta residue OTA: telescopic current reuse with split AC-coupled gates
* Each side is one stack: shared PMOS tail, PMOS input, PMOS cascode, output,
* NMOS cascode, NMOS input. The input gates are coupled from the virtual
* ground by C_n and C_p, so their levels no longer set the output level and
* both cascodes fit. Offset storage: while rst is high the FIR shorts vg to
* out, and the gates are held at out - (vcm - vbn) and out - (vcm - vbp) by
* flying capacitors charged to those shifts during the copy, so the OTA is
* in unity feedback through both inputs and the top node settles at the
* level that balances this side's currents, offset included. In the copy
* both gates return to their reset levels when vg returns to V_s, so the
* offset cancels as in the first cut. CMFB: the tail gate sits on pb while
* rst is high; in the copy two sensing capacitors hold the output common
* mode at its reset level.
* Headroom (V_DS or V_SD, slow / ff 85 C 1.08 V, at the reset level from
* ota_loop; the output swings about +-0.2 V across the cascodes) in the
* comment of each stacked device. Current (whole cell, ota_loop): 2.80 uA
* slow, 4.41 uA tt, 7.23 uA fast, 6.31 uA at ff 85 C 1.08 V.
.subckt ovelta_ota vgp vgn outp outn rst vcm ibn vdda vss

* buffer rst: rstb = not rst, rsth = rst
XI1N rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1P rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N rsth rstb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P rsth rstb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias: 100 nA branches mirrored from ibn (200 nA on 1u/2u); the tail's
* branch 116 nA, which puts the cell at the 4.5 uA budget at tt for the most
* gm at slow
XB1 pb ibn vss vss sg13_lv_nmos w=0.58u l=2u as=0.197p ad=0.197p ps=1.74u pd=1.74u
XB2 vbp ibn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3 vbpc ibn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail reference diode, 1/36 of the tail
XDT pb pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* PMOS input gate level: V_SG of the input plus about 0.13 V of tail drop
XDP vbp vbp vdda vdda sg13_lv_pmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PMOS cascode gate: V_SG of the cascode plus about 0.26 V (tail and input)
XDPC vbpc vbpc vdda vdda sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NMOS branches fed from pb
XB4 vbn pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB5 vbnc pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NMOS input replica, 1/18 of one input (same density at 100 nA)
XDN vbn vbn vss vss sg13_lv_nmos w=0.56u l=1u as=0.19p ad=0.19p ps=1.8u pd=1.8u
* NMOS cascode gate: V_GS of the cascode plus about 0.15 V
XDNC vbnc vbnc vss vss sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* shared PMOS tail, 3.7 uA at tt (36 times its reference), gate driven by the CMFB
XMT sp cmfb vdda vdda sg13_lv_pmos w=18u l=1u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ V_SD 0.11 / 0.16 (common mode only)

* P side stack
* The NMOS cascodes are 3 um long: their source node's pole sets the reset
* loop's phase margin with the top node detached (4 um gave 37.7 deg at fast,
* 3 um gives 53.3), and 2 um left ota_loop without an operating point at slow.
XPIp pdp pgp sp vdda sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ V_SD 0.09 / 0.16
XPCp outp vbpc pdp vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ V_SD 0.41 / 0.33 at reset, 0.21 / 0.13 at +0.2 V
XNCp outp vbnc ndp vss sg13_lv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ V_DS 0.33 / 0.28 at reset, 0.13 / 0.08 at -0.2 V
XNIp ndp ngp vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ V_DS 0.14 / 0.15
* N side stack
XPIn pdn pgn sp vdda sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ V_SD 0.09 / 0.16
XPCn outn vbpc pdn vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ V_SD 0.41 / 0.33 at reset, 0.21 / 0.13 at +0.2 V
XNCn outn vbnc ndn vss sg13_lv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ V_DS 0.33 / 0.28 at reset, 0.13 / 0.08 at -0.2 V
XNIn ndn ngn vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ V_DS 0.14 / 0.15

* coupling capacitors from the virtual grounds, about 180 fF each
XCNp vgp ngp cap_cmim w=11u l=11u
XCPp vgp pgp cap_cmim w=11u l=11u
XCNn vgn ngn cap_cmim w=11u l=11u
XCPn vgn pgn cap_cmim w=11u l=11u

* flying level shifts, about 100 fF each: in the copy plate fa sits on vcm,
* fb on vbn and fc on vbp; in reset fa is on out, fb on the NMOS gate and fc
* on the PMOS gate, so both input gates follow out with the stored shift
XLSp fap fbp cap_cmim w=8.2u l=8.2u
XLPp fap fcp cap_cmim w=8.2u l=8.2u
XLSn fan fbn cap_cmim w=8.2u l=8.2u
XLPn fan fcn cap_cmim w=8.2u l=8.2u
XFAp fap rsth outp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFCp fap rstb vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFBp fbp rsth ngp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFDp fbp rstb vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFEp fcp rsth pgp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFEPp fcp rstb pgp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFFp fcp rstb vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFFPp fcp rsth vbp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFAn fan rsth outn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFCn fan rstb vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFBn fbn rsth ngn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFDn fbn rstb vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFEn fcn rsth pgn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFEPn fcn rstb pgn vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFFn fcn rstb vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFFPn fcn rsth vbp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CMFB: sensing caps from the outputs to the tail gate; the tail gate sits
* on pb while rst is high (the flying level shift sets the output level in
* reset), and in the copy the caps hold the output common mode at that level
XCCP outp cmfb cap_cmim w=3.2u l=3.2u
XCCN outn cmfb cap_cmim w=3.2u l=3.2u
XTCN cmfb rsth pb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTCP cmfb rstb pb vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends ovelta_ota
