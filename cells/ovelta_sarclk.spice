* Asynchronous comparator clock
* validb comes from the comparator's completion gate and en from a logic
* output cell; each drives its gates here directly. An inverter of valid and
* a buffer pair for en here cost six devices in every time point of the
* converter decks and two sequential edges in every firing.
.subckt ovelta_sarclk en validb clkc ibn vdda vss

* arm when enabled and not valid
XA1 armb en a1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA2 a1 validb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA3 armb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA4 armb validb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA5 arm armb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA6 arm armb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* starve the ramp node
* The ramp discharges through a 200 nA sink, and the sink stops drawing
* once the node is at ground, so the stage has no static current. The ramp
* has no regenerative snap: a positive-feedback pull-down on this few-fF node
* made the whole-converter transient fail with 'timestep too small'.
XS1 ramp arm vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ recharges the ramp while valid is high
XS2 ramp arm sink vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ releases the sink
XS3 sink ibn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 200 nA mirror of ibn
XCW1 ramp vss cparasitic c=0.5f

* integrate the sense current on ready
* The sense PMOS charges a MIM unit on ready once the ramp has fallen below
* its threshold, and the clock starts when ready crosses the NAND3's
* threshold. An inverter sensing the ramp handed a slow node of a few fF
* straight to the fast clock chain: ready flipped inside one long solver
* step along with the clock gate, the comparator's regeneration and valid,
* and the Newton solve of that step ran into NaN at the default chgtol
* (doc/design_failures.md, 'Transient stops with timestep too small'). On
* 30 fF, charged by one weak device, ready rises over several steps and
* holds a charge that the truncation test sees. Ready charges only while
* armed, so the stage draws no static current; charging the unit costs
* C V^2 f, about 0.2 uW at five firings a cycle.
XT1 ready ramp vdda vdda sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak and long: a slow, current-limited rise
XT3 ready armb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ clears ready at once when disarmed
XCr ready vss cap_cmim w=4.4u l=4.4u   $ 30 fF, one FIR unit

* gate the clock with NAND3
* Valid and enable reach the output through this gate alone, so the
* falling edge skips the ramp.
XG1 clkb en g1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2 g1 validb g2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG3 g2 ready vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG4 clkb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG5 clkb validb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG6 clkb ready vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive clock output
XO1 clkc clkb vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XO2 clkc clkb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ drives the comparator's tail and four precharge gates
XCW2 clkc vss cparasitic c=1f
.ends ovelta_sarclk
