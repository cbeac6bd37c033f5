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
* Fingers: the wide devices take w as the total width and ng fingers of at
* most 5 um, as the layout draws them (tail and PMOS inputs 4, cascodes and
* NMOS inputs 2, even counts for the interleaved pairs); their junctions are
* left to the kit model, which computes them for the fingers. With the
* kit's PSP a narrow finger carries more current per um than a wide one,
* so the mirror ratios and replica levels below are set for these fingers.
* Headroom (V_DS or V_SD, slow / fast corner, at the reset level from
* ota_loop; the output swings about +-0.2 V across the cascodes) in the
* comment of each stacked device. Current (whole cell, ota_loop): 2.78 uA
* slow, 4.49 uA tt, 7.38 uA fast.
.subckt ovelta_ota vgp vgn outp outn rst vcm ibn vdda vss

* buffer rst: rstb = not rst, rsth = rst
XI1N rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1P rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N rsth rstb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P rsth rstb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias: 100 nA branches mirrored from ibn (200 nA on 1u/2u); the tail's
* branch 96 nA, which with the four-finger tail (about 41 times its
* reference) puts the cell at the 4.5 uA budget at tt (0.58 um, 116 nA, gave
* 5.2 uA once the tail had its fingers)
XB1 pb ibn vss vss sg13_lv_nmos w=0.48u l=2u as=0.163p ad=0.163p ps=1.64u pd=1.64u
XB2 vbp ibn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3 vbpc ibn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail reference diode, one 0.5 um finger (1/36 of the tail by width)
XDT pb pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* PMOS input gate level: V_SG of the input plus about 0.13 V of tail drop
XDP vbp vbp vdda vdda sg13_lv_pmos w=0.3u l=2.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PMOS cascode gate: V_SG of the cascode plus about 0.26 V (tail and input)
XDPC vbpc vbpc vdda vdda sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NMOS branches fed from pb
XB4 vbn pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB5 vbnc pb vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NMOS input gate level: the replica is narrower than 1/18 of an input, as
* the input's 5 um fingers carry more per um than one 10 um finger; the copy
* error at slow reads 3.5% with 0.56 um, 2.6% with 0.45 um, 2.1% with 0.38 um
XDN vbn vbn vss vss sg13_lv_nmos w=0.38u l=1u as=0.129p ad=0.129p ps=1.44u pd=1.44u
* NMOS cascode gate: V_GS of the cascode plus about 0.15 V (6 um long left
* the NMOS inputs 0.11 V at slow once the cascodes had two fingers)
XDNC vbnc vbnc vss vss sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* shared PMOS tail, 4.0 uA at tt in four fingers, gate driven by the CMFB
XMT sp cmfb vdda vdda sg13_lv_pmos w=18u l=1u ng=4 $ V_SD 0.12 / 0.17 (common mode only)

* P side stack
* The NMOS cascodes are 3 um long: their source node's pole sets the reset
* loop's phase margin with the top node detached (4 um gave 37.7 deg at fast,
* 3 um gave 53.3, both with one-finger devices), and 2 um left ota_loop
* without an operating point at slow.
XPIp pdp pgp sp vdda sg13_lv_pmos w=16u l=0.5u ng=4 $ V_SD 0.08 / 0.17; 4 um fingers, 20 um read 0.2 dB less gain
XPCp outp vbpc pdp vdda sg13_lv_pmos w=8u l=1u ng=2 $ V_SD 0.40 / 0.53 at reset, 0.20 / 0.33 at +0.2 V
XNCp outp vbnc ndp vss sg13_lv_nmos w=8u l=3u ng=2 $ V_DS 0.35 / 0.27 at reset, 0.15 / 0.07 at -0.2 V
XNIp ndp ngp vss vss sg13_lv_nmos w=10u l=1u ng=2 $ V_DS 0.13 / 0.18
* N side stack
XPIn pdn pgn sp vdda sg13_lv_pmos w=16u l=0.5u ng=4 $ V_SD 0.08 / 0.17; 4 um fingers, 20 um read 0.2 dB less gain
XPCn outn vbpc pdn vdda sg13_lv_pmos w=8u l=1u ng=2 $ V_SD 0.40 / 0.53 at reset, 0.20 / 0.33 at +0.2 V
XNCn outn vbnc ndn vss sg13_lv_nmos w=8u l=3u ng=2 $ V_DS 0.35 / 0.27 at reset, 0.15 / 0.07 at -0.2 V
XNIn ndn ngn vss vss sg13_lv_nmos w=10u l=1u ng=2 $ V_DS 0.13 / 0.18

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
