* Ovelta bottom-plate sampler
* Transmission gates are sized per unit (n 0.5u, p 1u) so that every group
* sees the same R_on C, about 2 ns worst case at mid-rail, slow, 1.08 V.
.subckt ovelta_sampler inp inn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 trk son vdda vss

* track buffer: trkb to the p gates, trkg to the n gates
* The gates close a few ns after trk rises and open at once when it falls:
* at the clock rise the drivers and the write switches must be off before the
* plates go back to the input. The first stage is a NOR with son from the FIR
* cell, so the gates open only once every sum switch is fully open.
XBP0 trkx trk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBP4 trkd son trkx vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBN0 trkd trk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBN4 trkd son vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBP1 trks trkd vdda vdda sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow rise, about 4 ns at tt
XBN1 trks trkd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast fall
XCD trks vss cap_cmim w=3u l=3u $ 14 fF delay load
XBP2 trkb trks vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2 trkb trks vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP3 trkg trkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ two 2 um fingers
XBN3 trkg trkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate wiring across both sides
XCW1 trkg vss cparasitic c=8f
XCW2 trkb vss cparasitic c=8f

* P side, 16/8/4/2/1 units and the residue unit
* Devices of 4 um and more are drawn as fingers of 2 um (ng, w the total),
* so that the model takes their currents and junctions as drawn; the
* kit computes the junction areas of the fingers where none are given.
XN5P bp5 trkg inp vss sg13_lv_nmos w=8u l=0.13u ng=4
XP5P bp5 trkb inp vdda sg13_lv_pmos w=16u l=0.13u ng=8
XN4P bp4 trkg inp vss sg13_lv_nmos w=4u l=0.13u ng=2
XP4P bp4 trkb inp vdda sg13_lv_pmos w=8u l=0.13u ng=4
XN3P bp3 trkg inp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3P bp3 trkb inp vdda sg13_lv_pmos w=4u l=0.13u ng=2
XN2P bp2 trkg inp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2P bp2 trkb inp vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1P bp1 trkg inp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1P bp1 trkb inp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0P bp0 trkg inp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP0P bp0 trkb inp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* N side, mirrored
XN5N bn5 trkg inn vss sg13_lv_nmos w=8u l=0.13u ng=4
XP5N bn5 trkb inn vdda sg13_lv_pmos w=16u l=0.13u ng=8
XN4N bn4 trkg inn vss sg13_lv_nmos w=4u l=0.13u ng=2
XP4N bn4 trkb inn vdda sg13_lv_pmos w=8u l=0.13u ng=4
XN3N bn3 trkg inn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3N bn3 trkb inn vdda sg13_lv_pmos w=4u l=0.13u ng=2
XN2N bn2 trkg inn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2N bn2 trkb inn vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1N bn1 trkg inn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1N bn1 trkb inn vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0N bn0 trkg inn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP0N bn0 trkb inn vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input wiring to the far groups
XCWP inp vss cparasitic c=10f
XCWN inn vss cparasitic c=10f
.ends ovelta_sampler
