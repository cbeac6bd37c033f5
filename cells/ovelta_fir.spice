* Ovelta FIR residue bank
* Top switch, C_F with its reset, and the write caps C1, C2a, C2b of each
* side. The copy puts delta = -(C_dac/C_F) r on the OTA outputs, where C1 and
* C2[sel] sit through write switches; at the next sampling edge C1 (crossed,
* +c1) and C2[sel] (straight, -c2) share charge with the top nodes while the
* bottom plates are still held on the input.
* sdone times the sum for the logic: it rises a fixed delay after the top
* switch has opened and falls once every sum switch is open again and the
* write switch of C1 closes.
* Fingers as drawn: w is the total width and ng the finger count (the kit's
* PSP subcircuit). The 3 um NMOS halves of the top and sum switches are two
* fingers of 1.5 um, their 6 um PMOS halves two of 3 um, and the 2 um PMOS
* halves of the reset and write switches two of 1 um. The model works out
* the junctions for the fingers and puts the drain (first node) on the shared
* middle diffusion, with w z2/2 of area against w z1 on the two outer source
* diffusions: the drain is the top node or the output, whose capacitance is
* large or driven, and the written nodes and the virtual grounds keep the
* outer diffusions, about the junction of the one-finger switch before.
* Every other device is one finger with its own as, ad, ps and pd.
.subckt ovelta_fir tp tn vgp vgn outp outn ts rst s1 s2a s2b w1 w2a w2b son sdone vdda vss

* reset-off level rsti, high some 10 ns after the reset's n gate is low
* The logic ends the conversion at the decision of bit 1 and opens the OTA
* reset there, while bit 1's plates and the residue unit are still moving.
* The slow rise holds the top switch open until the residue has settled on
* the top nodes, where the tap check reads it as the top switch starts to
* close; a seventh comparator firing used to time this wait, at about 550
* time points a cycle in the converter decks. The fall is fast: at the clock
* rise ts closes the top switch anyway.
XPri rsti rstg vdda vdda sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow rise into XCri
XNri rsti rstg vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall
XCri rsti vss cap_cmim w=4.4u l=4.4u $ 29 fF delay load

* top-switch gate: NOR of ts and rsti, then tsg
* With a copy the top switch closes once the OTA reset is fully open and
* rsti has risen, and the logic's ts stays low until the clock rise; ts
* closes it at the clock rise and after a skipped copy, whose reset stays
* closed.
XPts1 tsx ts vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPts2 tsb rsti tsx vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series pair, opens the top switch at the sampling edge
XNts1 tsb ts vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNts2 tsb rsti vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPts4 tsg tsb vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNts4 tsg tsb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* top-switch-off level tsgi for the sum gates
XPtsi tsgi tsg vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNtsi tsgi tsg vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sum gates: NAND of the command and tsgi, so a sum switch closes only once
* the top switch is fully open; sXgb to the p gates, sXg to the n gates
XPs11 s1gb s1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPs12 s1gb tsgi vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs11 s1gb s1 s1x vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs12 s1x tsgi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPs13 s1g s1gb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs13 s1g s1gb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPs2a1 s2agb s2a vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPs2a2 s2agb tsgi vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs2a1 s2agb s2a s2ax vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs2a2 s2ax tsgi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPs2a3 s2ag s2agb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs2a3 s2ag s2agb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPs2b1 s2bgb s2b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPs2b2 s2bgb tsgi vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs2b1 s2bgb s2b s2bx vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs2b2 s2bx tsgi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPs2b3 s2bg s2bgb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNs2b3 s2bg s2bgb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sum-on level son for the sampler: high while any sum n gate is high
* The sampler holds its gates closed while son is high, so the bottom plates
* stay on the input until every sum switch is fully open.
XPo1 so1 s1g vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPo2 so2 s2ag so1 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPo3 sonb s2bg so2 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNo1 sonb s1g vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNo2 sonb s2ag vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNo3 sonb s2bg vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPo4 son sonb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNo4 son sonb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset gate: closes only once every write switch is open, then holds
* The write switches hold C1 and C2[sel] on the outputs through the
* conversion while the reset is closed, and open at the clock rise, where the
* reset must close only after them so the held deltas never see the reset
* edge. rstx = rst and (no write n gate high, or rstx already high): an OAI21
* with its own output fed back, so a write switch that closes later leaves
* the closed reset alone, and rst low opens it at once.
* wnone: NOR of the write n gates
XPr2 r1 w1g vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPr3 r2 w2ag r1 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPr4 wnone w2bg r2 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNr3 wnone w1g vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNr4 wnone w2ag vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNr5 wnone w2bg vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* OAI21: rstxb = not(rst and (wnone or rstx))
XPr5 rstxb rst vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPr8 r3 wnone vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPr9 rstxb rstx r3 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNr8 rstxb rst r4 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNr9 r4 wnone vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNr10 r4 rstx vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPr10 rstx rstxb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNr2 rstx rstxb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPr6 rstn rstx vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNr6 rstn rstx vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPr7 rstg rstn vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNr7 rstg rstn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* write gates: NAND of the command and sonb, so a write switch closes only
* once every sum switch is open (C1 and C2[sel] leave the top nodes before
* they go onto the OTA outputs); wXb to the p gates, wXg to the n gates
XPw11 w1b w1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPw12 w1b sonb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw11 w1b w1 w1x vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw12 w1x sonb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPw13 w1g w1b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw13 w1g w1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPw2a1 w2ab w2a vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPw2a2 w2ab sonb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw2a1 w2ab w2a w2ax vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw2a2 w2ax sonb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPw2a3 w2ag w2ab vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw2a3 w2ag w2ab vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPw2b1 w2bb w2b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPw2b2 w2bb sonb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw2b1 w2bb w2b w2bx vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw2b2 w2bx sonb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPw2b3 w2bg w2bb vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNw2b3 w2bg w2bb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* P side
XTSp tp tsg vgp vss sg13_lv_nmos w=3u l=0.13u ng=2 $ TG: mid-rail at slow needs both halves, about 10 kOhm
XTSPp tp tsb vgp vdda sg13_lv_pmos w=6u l=0.13u ng=2
XRSp vgp rstg outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSPp outp rstn vgp vdda sg13_lv_pmos w=2u l=0.13u ng=2
* C_F, 3.81 units, top plate on the virtual ground: 4 units drawn 4.8% small
* (the last one 4.4 x 3.555 um) so that the copy gain, which the OTA's finite
* gain and settling hold at 0.93 to 0.98 of C_dac/C_F over the corners,
* centres on 8 (copy bench at tt, slow and fast)
XCFp00 vgp outp cap_cmim w=4.4u l=4.4u
XCFp01 vgp outp cap_cmim w=4.4u l=4.4u
XCFp02 vgp outp cap_cmim w=4.4u l=4.4u
XCFp03 vgp outp cap_cmim w=4.4u l=3.555u
* C1, 11.99 units (11 and one of 4.4 x 4.355 um): the architecture's 12.5
* scaled with the trimmed C_F's copy gain and the schematic's top-node load
* so that the taps run reads c1 = 1.9895 between the corners; 11.85 units
* until the devices were drawn with their fingers, which lowered the copy
* gain at slow against tt and fast, so C1 and C2 rose 1.2% to centre the
* taps between slow and fast (taps bench at the three corners)
XC1p00 c1p vss cap_cmim w=4.4u l=4.4u
XC1p01 c1p vss cap_cmim w=4.4u l=4.4u
XC1p02 c1p vss cap_cmim w=4.4u l=4.4u
XC1p03 c1p vss cap_cmim w=4.4u l=4.4u
XC1p04 c1p vss cap_cmim w=4.4u l=4.4u
XC1p05 c1p vss cap_cmim w=4.4u l=4.4u
XC1p06 c1p vss cap_cmim w=4.4u l=4.4u
XC1p07 c1p vss cap_cmim w=4.4u l=4.4u
XC1p08 c1p vss cap_cmim w=4.4u l=4.4u
XC1p09 c1p vss cap_cmim w=4.4u l=4.4u
XC1p10 c1p vss cap_cmim w=4.4u l=4.4u
XC1pP c1p vss cap_cmim w=4.4u l=4.355u
* C2a and C2b, 5.82 units each (5 and one of 4.4 x 3.59 um), set from the
* taps run as C1 (c2 = 0.99475; the architecture's 6.25 before the trim,
* 5.75 before the fingers)
XCAp00 c2ap vss cap_cmim w=4.4u l=4.4u
XCAp01 c2ap vss cap_cmim w=4.4u l=4.4u
XCAp02 c2ap vss cap_cmim w=4.4u l=4.4u
XCAp03 c2ap vss cap_cmim w=4.4u l=4.4u
XCAp04 c2ap vss cap_cmim w=4.4u l=4.4u
XCApP c2ap vss cap_cmim w=4.4u l=3.59u
XCBp00 c2bp vss cap_cmim w=4.4u l=4.4u
XCBp01 c2bp vss cap_cmim w=4.4u l=4.4u
XCBp02 c2bp vss cap_cmim w=4.4u l=4.4u
XCBp03 c2bp vss cap_cmim w=4.4u l=4.4u
XCBp04 c2bp vss cap_cmim w=4.4u l=4.4u
XCBpP c2bp vss cap_cmim w=4.4u l=3.59u
* write switches
XWc1Np c1p w1g outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWc1Pp outp w1b c1p vdda sg13_lv_pmos w=2u l=0.13u ng=2
XWc2aNp c2ap w2ag outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWc2aPp outp w2ab c2ap vdda sg13_lv_pmos w=2u l=0.13u ng=2
XWc2bNp c2bp w2bg outp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWc2bPp outp w2bb c2bp vdda sg13_lv_pmos w=2u l=0.13u ng=2
* sum switches: C1 crosses to the other top node, C2 stays
XS1p tn s1g c1p vss sg13_lv_nmos w=3u l=0.13u ng=2 $ C1 of this side to the other top node; 10 kOhm settles the sum in 15 ns at slow
XS1pP tn s1gb c1p vdda sg13_lv_pmos w=6u l=0.13u ng=2
XSAp tp s2ag c2ap vss sg13_lv_nmos w=3u l=0.13u ng=2
XSApP tp s2agb c2ap vdda sg13_lv_pmos w=6u l=0.13u ng=2
XSBp tp s2bg c2bp vss sg13_lv_nmos w=3u l=0.13u ng=2
XSBpP tp s2bgb c2bp vdda sg13_lv_pmos w=6u l=0.13u ng=2

* N side
XTSn tn tsg vgn vss sg13_lv_nmos w=3u l=0.13u ng=2 $ TG: mid-rail at slow needs both halves, about 10 kOhm
XTSPn tn tsb vgn vdda sg13_lv_pmos w=6u l=0.13u ng=2
XRSn vgn rstg outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSPn outn rstn vgn vdda sg13_lv_pmos w=2u l=0.13u ng=2
* C_F, 3.81 units, top plate on the virtual ground: 4 units drawn 4.8% small
* (the last one 4.4 x 3.555 um) so that the copy gain, which the OTA's finite
* gain and settling hold at 0.93 to 0.98 of C_dac/C_F over the corners,
* centres on 8 (copy bench at tt, slow and fast)
XCFn00 vgn outn cap_cmim w=4.4u l=4.4u
XCFn01 vgn outn cap_cmim w=4.4u l=4.4u
XCFn02 vgn outn cap_cmim w=4.4u l=4.4u
XCFn03 vgn outn cap_cmim w=4.4u l=3.555u
* C1, 11.99 units (11 and one of 4.4 x 4.355 um): the architecture's 12.5
* scaled with the trimmed C_F's copy gain and the schematic's top-node load
* so that the taps run reads c1 = 1.9895 between the corners; 11.85 units
* until the devices were drawn with their fingers, which lowered the copy
* gain at slow against tt and fast, so C1 and C2 rose 1.2% to centre the
* taps between slow and fast (taps bench at the three corners)
XC1n00 c1n vss cap_cmim w=4.4u l=4.4u
XC1n01 c1n vss cap_cmim w=4.4u l=4.4u
XC1n02 c1n vss cap_cmim w=4.4u l=4.4u
XC1n03 c1n vss cap_cmim w=4.4u l=4.4u
XC1n04 c1n vss cap_cmim w=4.4u l=4.4u
XC1n05 c1n vss cap_cmim w=4.4u l=4.4u
XC1n06 c1n vss cap_cmim w=4.4u l=4.4u
XC1n07 c1n vss cap_cmim w=4.4u l=4.4u
XC1n08 c1n vss cap_cmim w=4.4u l=4.4u
XC1n09 c1n vss cap_cmim w=4.4u l=4.4u
XC1n10 c1n vss cap_cmim w=4.4u l=4.4u
XC1nP c1n vss cap_cmim w=4.4u l=4.355u
* C2a and C2b, 5.82 units each (5 and one of 4.4 x 3.59 um), set from the
* taps run as C1 (c2 = 0.99475; the architecture's 6.25 before the trim,
* 5.75 before the fingers)
XCAn00 c2an vss cap_cmim w=4.4u l=4.4u
XCAn01 c2an vss cap_cmim w=4.4u l=4.4u
XCAn02 c2an vss cap_cmim w=4.4u l=4.4u
XCAn03 c2an vss cap_cmim w=4.4u l=4.4u
XCAn04 c2an vss cap_cmim w=4.4u l=4.4u
XCAnP c2an vss cap_cmim w=4.4u l=3.59u
XCBn00 c2bn vss cap_cmim w=4.4u l=4.4u
XCBn01 c2bn vss cap_cmim w=4.4u l=4.4u
XCBn02 c2bn vss cap_cmim w=4.4u l=4.4u
XCBn03 c2bn vss cap_cmim w=4.4u l=4.4u
XCBn04 c2bn vss cap_cmim w=4.4u l=4.4u
XCBnP c2bn vss cap_cmim w=4.4u l=3.59u
* write switches
XWc1Nn c1n w1g outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWc1Pn outn w1b c1n vdda sg13_lv_pmos w=2u l=0.13u ng=2
XWc2aNn c2an w2ag outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWc2aPn outn w2ab c2an vdda sg13_lv_pmos w=2u l=0.13u ng=2
XWc2bNn c2bn w2bg outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWc2bPn outn w2bb c2bn vdda sg13_lv_pmos w=2u l=0.13u ng=2
* sum switches: C1 crosses to the other top node, C2 stays
XS1n tp s1g c1n vss sg13_lv_nmos w=3u l=0.13u ng=2 $ C1 of this side to the other top node; 10 kOhm settles the sum in 15 ns at slow
XS1nP tp s1gb c1n vdda sg13_lv_pmos w=6u l=0.13u ng=2
XSAn tn s2ag c2an vss sg13_lv_nmos w=3u l=0.13u ng=2
XSAnP tn s2agb c2an vdda sg13_lv_pmos w=6u l=0.13u ng=2
XSBn tn s2bg c2bn vss sg13_lv_nmos w=3u l=0.13u ng=2
XSBnP tn s2bgb c2bn vdda sg13_lv_pmos w=6u l=0.13u ng=2

* sum handshake sdone (devices at the end of the cell, so the mismatch draws
* of the devices above stay as they were)
* The logic ends the sum at the sdone rise and turns the drivers on at its
* fall. A comparator firing used to time the sum, at about 750 time points a
* cycle in the converter decks. The delay starts when the top switch is
* fully open (tsgi), which happens in every cycle, also when no write cap is
* full and no sum switch closes, and the sum gates close right after it.
* sdone = NOR(sdib, w1g): it falls as the write switch of C1 closes, which its
* gate allows only once every sum switch is open (sonb), so its fall means
* the sum is over and its switches are open. The top switch closing (copy,
* skipped copy, clock rise) resets sdib at once.
* sdib: discharged by a starved NMOS while the top switch is open. Its
* current follows the NMOS like the sum switches' on-resistance, so the sum
* time and its settling move together over the corners: 0.15/10 um into 58 fF
* gives about 29 ns at slow, 21 ns at tt and 19 ns at fast (tsgi to sdone),
* near the comparator clock delay that timed the sum before. The NOR after
* it is a plain gate of modest gain, as rsti's NOR above, so the slow ramp
* hands over to no regenerative chain.
XPsd sdib tsgi vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fast reset while the top switch is closed
XNsd sdib tsgi vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved discharge, the sum delay
XCsd0 sdib vss cap_cmim w=4.4u l=4.4u $ 2 x 29 fF delay load, dummy-ring units in the layout
XCsd1 sdib vss cap_cmim w=4.4u l=4.4u
XPsd1 sdx sdib vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPsd2 sdone w1g sdx vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNsd1 sdone sdib vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsd2 sdone w1g vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives only the logic's input bridge
.ends ovelta_fir
