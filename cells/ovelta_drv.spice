* Ovelta CDAC drivers
* Each plate has a VREF path (PMOS switch) and a VSS path (NMOS switch),
* both gated by the plate's active-low command dpbK/dnbK, low for VREF. The
* logic's output cells drive those gates directly: an inverter a plate here
* added 24 devices, which every time point of the converter decks evaluates,
* and a sharp edge after each 0.3 ns logic edge. The switches of one side meet in two
* rails, u (to VREF) and v (to VSS), and one PMOS and one NMOS enable a
* side connect those rails while conv is high, so with conv low every plate
* floats and the sampler owns the plates. The switch widths scale with the
* group; they were sized for 0.03% in 12 ns at slow with an enable of the
* same width in series, and each rail's enable is as wide as the six
* switches it serves. One enable a rail instead of one a plate saves
* 20 devices, which every time point of the converter decks evaluates.
* While tracking the NMOS switches are on, so the plates of a side meet on
* their v rail, all at the same input, and the u rail floats.
.subckt ovelta_drv bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
+ dpb5 dpb4 dpb3 dpb2 dpb1 dpb0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 conv vref vdda vss

* conv buffer
* The drivers come on about 2 ns after conv rises and go off at once when it
* falls, so they never meet the sampling gates.
XQP1 convb conv vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast rise of convb
XQN1 convb conv vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow fall of convb
XCQ convb vss cap_cmim w=2u l=2u $ 6 fF delay load
XQP2 convg convb vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XQN2 convg convb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCW1 convg vss cparasitic c=10f
XCW2 convb vss cparasitic c=10f

* P side
* enables of the rails, each as wide as the six switches it serves
XEPp up convb vref vref sg13_lv_pmos w=8.1u l=0.13u as=2.754p ad=2.754p ps=16.88u pd=16.88u
XENp vp convg vss vss sg13_lv_nmos w=4.1u l=0.13u as=1.394p ad=1.394p ps=8.88u pd=8.88u
* group 5, 16 units
XSPp5 bp5 dpb5 up vref sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNp5 bp5 dpb5 vp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* group 4, 8 units
XSPp4 bp4 dpb4 up vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNp4 bp4 dpb4 vp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 3, 4 units
XSPp3 bp3 dpb3 up vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNp3 bp3 dpb3 vp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* group 2, 2 units
XSPp2 bp2 dpb2 up vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNp2 bp2 dpb2 vp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group 1, 1 unit
XSPp1 bp1 dpb1 up vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSNp1 bp1 dpb1 vp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* group 0, residue unit
XSPp0 bp0 dpb0 up vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSNp0 bp0 dpb0 vp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* N side
XEPn un convb vref vref sg13_lv_pmos w=8.1u l=0.13u as=2.754p ad=2.754p ps=16.88u pd=16.88u
XENn vn convg vss vss sg13_lv_nmos w=4.1u l=0.13u as=1.394p ad=1.394p ps=8.88u pd=8.88u
* group 5, 16 units
XSPn5 bn5 dnb5 un vref sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSNn5 bn5 dnb5 vn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* group 4, 8 units
XSPn4 bn4 dnb4 un vref sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNn4 bn4 dnb4 vn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* group 3, 4 units
XSPn3 bn3 dnb3 un vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNn3 bn3 dnb3 vn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* group 2, 2 units
XSPn2 bn2 dnb2 un vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNn2 bn2 dnb2 vn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* group 1, 1 unit
XSPn1 bn1 dnb1 un vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSNn1 bn1 dnb1 vn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* group 0, residue unit
XSPn0 bn0 dnb0 un vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSNn0 bn0 dnb0 vn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rail wiring along the six drivers of a side
XWUP up vss cparasitic c=5f
XWVP vp vss cparasitic c=5f
XWUN un vss cparasitic c=5f
XWVN vn vss cparasitic c=5f

* plate wiring
XWP5 bp5 vss cparasitic c=6f
XWP4 bp4 vss cparasitic c=4f
XWP3 bp3 vss cparasitic c=3f
XWP2 bp2 vss cparasitic c=2f
XWP1 bp1 vss cparasitic c=2f
XWP0 bp0 vss cparasitic c=2f
XWN5 bn5 vss cparasitic c=6f
XWN4 bn4 vss cparasitic c=4f
XWN3 bn3 vss cparasitic c=3f
XWN2 bn2 vss cparasitic c=2f
XWN1 bn1 vss cparasitic c=2f
XWN0 bn0 vss cparasitic c=2f
.ends ovelta_drv
