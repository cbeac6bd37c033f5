* Ovelta bias
.subckt ovelta_bias ibn vcm vdda vss

* reference diode, 200 nA, mirrored by consumers at l=2u
XM1 ibn ibn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* K = 4 degenerated side, repeated units for matching
XM2A pg ibn nr vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B pg ibn nr vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C pg ibn nr vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D pg ibn nr vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* degeneration, rppd for a flat temperature coefficient, 300 kOhm in four segments
XR1 nr r1 vss rppd w=0.5u l=146u
XR2 r1 r2 vss rppd w=0.5u l=146u
XR3 r2 r3 vss rppd w=0.5u l=146u
XR4 r3 vss vss rppd w=0.5u l=146u

* PMOS mirror, wide for a low source-drain drop in the replica tail
XM3 ibn pg vdda vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 pg pg vdda vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica tail, 200 nA
XM5 sr pg vdda vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica PMOS input, OTA input PMOS scaled 1/14
XMRP vcm vcm sr sr sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* replica NMOS input, seven OTA units in series for 1/14 of the density of two in parallel
XMR1 vcm vcm n1 vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMR2 n1 vcm n2 vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMR3 n2 vcm n3 vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMR4 n3 vcm n4 vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMR5 n4 vcm n5 vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMR6 n5 vcm n6 vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XMR7 n6 vcm vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* vcm decap, one unit
XCD vcm vss cap_cmim w=4.4u l=4.4u

* start-up: a chain of diode PMOS pulls kick up while the reference is dead
* and leaks only a few nA once XS2 holds kick low
XS5 vdda k1 k1 vdda sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS6 k1 k2 k2 vdda sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS7 k2 k3 k3 vdda sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS8 k3 kick kick vdda sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2 kick ibn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1 pg kick vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
XCW1 ibn vss cparasitic c=5f
XCW2 vcm vss cparasitic c=5f
XCW3 pg vss cparasitic c=3f
.ends ovelta_bias
