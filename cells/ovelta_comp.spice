* StrongARM comparator with SR latch
.subckt ovelta_comp inp inn clk outp outn valid validb vdda vss

* clock
* The sarclk's output stage drives the tail and the four precharge gates
* directly: a buffer pair here added two sequential edges to every clock
* edge, which the whole-converter decks pay in time points at each firing.
XCW1 clk vss cparasitic c=0.8f

* tail and input pair
* The inn device is 1% wider on purpose. The first comparison of a cycle can
* see exactly equal top nodes (no tap summed after reset or a skipped copy);
* the built-in offset, which the loop shapes like any comparator offset,
* makes that decision resolve at once instead of hanging metastable. The pair
* runs near weak inversion, so 2% gave 1.1 mV at fast and ate the 1 mV test
* input; 1% gives 0.4 to 0.6 mV.
XM0 tail clk vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ tail switch, its gate is most of the clock load
XM1 dip inp tail vss sg13_lv_nmos w=8.5u l=0.85u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u   $ 7.2 um2: about 2 mV sigma of the pair's VT
XM2 din inn tail vss sg13_lv_nmos w=8.585u l=0.85u ng=2 as=2.919p ad=1.631p ps=18.53u pd=9.345u   $ 1% wider, two fingers share the drain

* cross-coupled latch
XM3 xp xn dip vss sg13_lv_nmos w=1.13u l=0.37u as=0.3842p ad=0.3842p ps=2.94u pd=2.94u   $ 8x the area of 0.4/0.13, same W/L
XM4 xn xp din vss sg13_lv_nmos w=1.13u l=0.37u as=0.3842p ad=0.3842p ps=2.94u pd=2.94u
XM5 xp xn vdda vdda sg13_lv_pmos w=0.85u l=0.37u as=0.289p ad=0.289p ps=2.38u pd=2.38u   $ restores the losing side, 8x area too
XM6 xn xp vdda vdda sg13_lv_pmos w=0.85u l=0.37u as=0.289p ad=0.289p ps=2.38u pd=2.38u

* precharge switches
XM7 xp clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 7 fF in well under 1 ns
XM8 xn clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 dip clk vdda vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ follows the wider pair's drains
XM10 din clk vdda vdda sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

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
XV1 validb xpb v1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV2 v1 outp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV3 validb xnb v2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV4 v2 outn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV5 vp xpb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV6 vp outp vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV7 validb xnb vp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XV8 validb outn vp vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* buffer valid
* The completion gate already waits for the settled latch output, so one
* inverter is enough; each extra stage costs simulation steps on every
* decision. The sarclk takes validb itself, one edge earlier than valid:
* an inverter of valid there put two more sequential edges into every
* firing of the loop.
XV13 valid validb vss vss sg13_lv_nmos w=0.22u l=0.13u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u   $ drives a logic bridge
XV14 valid validb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCW8 valid vss cparasitic c=1f
XCW9 validb vss cparasitic c=1f   $ wire to the sarclk
.ends ovelta_comp
