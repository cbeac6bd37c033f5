* StrongARM comparator with SR latch
.subckt ovelta_comp inp inn clk outp outn valid vdda vss

* buffer clock
XBN1 clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, first stage
XBP1 clkb clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBN2 clki clkb vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ drives tail and four precharge gates
XBP2 clki clkb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCW1 clki vss cparasitic c=0.8f

* tail and input pair
* The inn device is 1% wider on purpose. The first comparison of a cycle can
* see exactly equal top nodes (no tap summed after reset or a skipped copy);
* the built-in offset, which the loop shapes like any comparator offset,
* makes that decision resolve at once instead of hanging metastable. The pair
* runs near weak inversion, so 2% gave 1.1 mV at fast and ate the 1 mV test
* input; 1% gives 0.4 to 0.6 mV.
XM0 tail clki vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ tail switch, its gate is most of the clock load
XM1 dip inp tail vss sg13_lv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ 3.6 um2: 2.9 mV sigma of the pair's VT
XM2 din inn tail vss sg13_lv_nmos w=6.06u l=0.6u ng=2 as=2.06p ad=1.15p ps=13.48u pd=6.82u   $ 1% wider, two fingers share the drain

* cross-coupled latch
XM3 xp xn dip vss sg13_lv_nmos w=0.8u l=0.26u as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ 4x area: at 0.4/0.13 the latch gave 2.8 mV sigma
XM4 xn xp din vss sg13_lv_nmos w=0.8u l=0.26u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM5 xp xn vdda vdda sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ restores the losing side, 4x area too
XM6 xn xp vdda vdda sg13_lv_pmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* precharge switches
XM7 xp clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 7 fF in well under 1 ns
XM8 xn clki vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 dip clki vdda vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ follows the wider pair's drains
XM10 din clki vdda vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* estimate internal wiring
XCW2 dip vss cparasitic c=0.3f
XCW3 din vss cparasitic c=0.3f
XCW4 xp vss cparasitic c=0.5f
XCW5 xn vss cparasitic c=0.5f

* isolate x nodes from the latch
* Identical inverters keep the load on xp and xn the same whatever the
* latch holds; the latch gates on x would give a state-dependent offset.
XI1 xpb xp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ threshold below mid-supply
XI2 xpb xp vdda vdda sg13_lv_pmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
XI3 xnb xn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4 xnb xn vdda vdda sg13_lv_pmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u

* hold outputs with NOR pair
* A high xpb means inp won: it clears outn, which then sets outp.
XL1 outp xnb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum
XL2 outp outn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL3 l1 xnb vdda vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ series pair, fast rising output
XL4 outp outn l1 vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XL5 outn xpb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL6 outn outp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XL7 l2 xpb vdda vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XL8 outn outp l2 vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XCW6 outp vss cparasitic c=1f
XCW7 outn vss cparasitic c=1f

* detect completion with AOI22
* The winning side is complete once its output has risen, which is the
* last latch node to settle, so valid trails settled outputs by two gates.
XV1 done_b xpb v1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV2 v1 outp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV3 done_b xnb v2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV4 v2 outn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV5 vp xpb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV6 vp outp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV7 done_b xnb vp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV8 done_b outn vp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* buffer valid
* The completion gate already waits for the settled latch output, so one
* inverter is enough; each extra stage costs simulation steps on every
* decision.
XV13 valid done_b vss vss sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u   $ drives sarclk and a logic bridge
XV14 valid done_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCW8 valid vss cparasitic c=1f
.ends ovelta_comp
