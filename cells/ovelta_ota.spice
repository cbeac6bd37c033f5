* Ovelta residue OTA
.subckt ovelta_ota vgp vgn outp outn rst vcm ibn vdda vss

* buffer rst: rstb = not rst, rsth = rst
XI1N rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1P rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N rsth rstb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P rsth rstb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail bias level pb: one ibn mirror into a 1/28 copy of the tail
XMB pb ibn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD pb pb vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS tail, about 6.3 uA at tt, gate driven by the CMFB
XMT sp cmfb vdda vdda sg13_lv_pmos w=8.4u l=0.5u as=2.856p ad=2.856p ps=17.48u pd=17.48u

* P side inverter: wide PMOS in weak inversion carries most gm
XPP outp vgp sp sp sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* two NMOS units set the input level, replica in ovelta_bias is seven in series
XNP1 outp vgp vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XNP2 outp vgp vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* N side inverter
XPN outn vgn sp sp sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNN1 outn vgn vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XNN2 outn vgn vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* CMFB sensing caps, always across the outputs
XCCP outp cmfb cap_cmim w=3.2u l=3.2u
XCCN outn cmfb cap_cmim w=3.2u l=3.2u

* CMFB sampling caps, charged to vcm - pb while rst=1, across the outputs while rst=0
XCSP sap sbp cap_cmim w=3.2u l=3.2u
XCSN san sbn cap_cmim w=3.2u l=3.2u

* P side switches
XT1N sap rstb outp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT1P sap rsth outp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2N sap rsth vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT2P sap rstb vcm vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT3N sbp rstb cmfb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT3P sbp rsth cmfb vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT4N sbp rsth pb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT4P sbp rstb pb vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* N side switches
XT5N san rstb outn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT5P san rsth outn vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT6N san rsth vcm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT6P san rstb vcm vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT7N sbn rstb cmfb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT7P sbn rsth cmfb vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT8N sbn rsth pb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT8P sbn rstb pb vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XCW1 vgp vss cparasitic c=3f
XCW2 vgn vss cparasitic c=3f
XCW3 outp vss cparasitic c=5f
XCW4 outn vss cparasitic c=5f
XCW5 cmfb vss cparasitic c=2f
XCW6 sp vss cparasitic c=3f
.ends ovelta_ota
