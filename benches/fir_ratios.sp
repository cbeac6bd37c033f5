FIR capacitor ratios, small signal

* Each capacitor of the bank is read as the current that a 1 V AC source on
* one plate node drives into it at 1 MHz, with every other node held at a DC
* level (AC ground):
*   C_F: source on the output, current read in the virtual ground's source
*        (reset switch and top switch open);
*   C1, C2a, C2b: source on the write-side node, read in that source, every
*        switch open, so the node's own wiring counts with its capacitor, as
*        it does when the capacitor is written and when it is summed.
* One FIR instance a capacitor and side, so no reading sees another source.
* Controls: rst, ts, s1, s2a, s2b, w1, w2a, w2b low; rsti (the reset-off
* level inside the cell) held low, which keeps the top switch open.
* Prints each capacitor in fF and the ratios C1/C_F, C2a/C_F and C2b/C_F of
* each side, with ratio_err_pct, the largest distance of the six ratios from
* the schematic's at tt. On the schematic (--schematic) this deck reads
* C1/C_F 3.2237 and C2/C_F 1.6039 at tt, 3.2196 and 1.5997 at slow, 3.2291
* and 1.6094 at fast, the switches' junctions (as the kit computes them for
* the drawn fingers) included, so the schematic itself reads up to 0.34% at
* fast.

.param vb=0.5
VDD vdda 0 {vdd}
VB vb 0 {vb}

* a FIR with its controls low (rst, ts, s1, s2a, s2b, w1, w2a, w2b)
.subckt firheld tp tn vgp vgn outp outn vdda
XF tp tn vgp vgn outp outn 0 0 0 0 0 0 0 0 son sdone vdda 0 ovelta_fir
.ends firheld
* six nodes held at vb; a node that a source drives instead goes to a
* throwaway node (nc...)
.subckt hold6 a b c d e f vb
V1 a vb 0
V2 b vb 0
V3 c vb 0
V4 d vb 0
V5 e vb 0
V6 f vb 0
.ends hold6

* C_F of each side: the output driven, the current read in the virtual
* ground's source
XCFP tp1 tn1 vg1p vg1n o1p o1n vdda firheld
XP1 tp1 tn1 nc1a vg1n nc1b o1n vb hold6
VVG1P vg1p vb 0
VO1P o1p vb 0 ac 1
XCFN tp2 tn2 vg2p vg2n o2p o2n vdda firheld
XP2 tp2 tn2 vg2p nc2a o2p nc2b vb hold6
VVG2N vg2n vb 0
VO2N o2n vb 0 ac 1
* C1, C2a, C2b of each side: instances 3 to 8, every port held
XC1P  tp3 tn3 vg3p vg3n o3p o3n vdda firheld
XC1N  tp4 tn4 vg4p vg4n o4p o4n vdda firheld
XC2AP tp5 tn5 vg5p vg5n o5p o5n vdda firheld
XC2AN tp6 tn6 vg6p vg6n o6p o6n vdda firheld
XC2BP tp7 tn7 vg7p vg7n o7p o7n vdda firheld
XC2BN tp8 tn8 vg8p vg8n o8p o8n vdda firheld
XP3 tp3 tn3 vg3p vg3n o3p o3n vb hold6
XP4 tp4 tn4 vg4p vg4n o4p o4n vb hold6
XP5 tp5 tn5 vg5p vg5n o5p o5n vb hold6
XP6 tp6 tn6 vg6p vg6n o6p o6n vb hold6
XP7 tp7 tn7 vg7p vg7n o7p o7n vb hold6
XP8 tp8 tn8 vg8p vg8n o8p o8n vb hold6

* rsti held low in every instance; the write-side nodes held at vb, the
* measured one driven with 1 V AC
VR1 xcfp.xf.rsti 0 0
VR2 xcfn.xf.rsti 0 0
VR3 xc1p.xf.rsti 0 0
VR4 xc1n.xf.rsti 0 0
VR5 xc2ap.xf.rsti 0 0
VR6 xc2an.xf.rsti 0 0
VR7 xc2bp.xf.rsti 0 0
VR8 xc2bn.xf.rsti 0 0
XH1 xcfp.xf.c1p xcfp.xf.c2ap xcfp.xf.c2bp xcfp.xf.c1n xcfp.xf.c2an xcfp.xf.c2bn vb hold6
XH2 xcfn.xf.c1p xcfn.xf.c2ap xcfn.xf.c2bp xcfn.xf.c1n xcfn.xf.c2an xcfn.xf.c2bn vb hold6
VC3 xc1p.xf.c1p vb 0 ac 1
XH3 nc3 xc1p.xf.c2ap xc1p.xf.c2bp xc1p.xf.c1n xc1p.xf.c2an xc1p.xf.c2bn vb hold6
VC4 xc1n.xf.c1n vb 0 ac 1
XH4 xc1n.xf.c1p xc1n.xf.c2ap xc1n.xf.c2bp nc4 xc1n.xf.c2an xc1n.xf.c2bn vb hold6
VC5 xc2ap.xf.c2ap vb 0 ac 1
XH5 xc2ap.xf.c1p nc5 xc2ap.xf.c2bp xc2ap.xf.c1n xc2ap.xf.c2an xc2ap.xf.c2bn vb hold6
VC6 xc2an.xf.c2an vb 0 ac 1
XH6 xc2an.xf.c1p xc2an.xf.c2ap xc2an.xf.c2bp xc2an.xf.c1n nc6 xc2an.xf.c2bn vb hold6
VC7 xc2bp.xf.c2bp vb 0 ac 1
XH7 xc2bp.xf.c1p xc2bp.xf.c2ap nc7 xc2bp.xf.c1n xc2bp.xf.c2an xc2bp.xf.c2bn vb hold6
VC8 xc2bn.xf.c2bn vb 0 ac 1
XH8 xc2bn.xf.c1p xc2bn.xf.c2ap xc2bn.xf.c2bp xc2bn.xf.c1n xc2bn.xf.c2an nc8 vb hold6

.control
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
* a source's current flows into its + node, out of the circuit: a
* capacitor driven by the source draws -j w C, a held node +j w C
let cf_p = imag(i(vvg1p)) / w * 1e15
let cf_n = imag(i(vvg2n)) / w * 1e15
let c1_p = -imag(i(vc3)) / w * 1e15
let c1_n = -imag(i(vc4)) / w * 1e15
let c2a_p = -imag(i(vc5)) / w * 1e15
let c2a_n = -imag(i(vc6)) / w * 1e15
let c2b_p = -imag(i(vc7)) / w * 1e15
let c2b_n = -imag(i(vc8)) / w * 1e15
let r1_p = c1_p / cf_p
let r1_n = c1_n / cf_n
let r2a_p = c2a_p / cf_p
let r2a_n = c2a_n / cf_n
let r2b_p = c2b_p / cf_p
let r2b_n = c2b_n / cf_n
let e1 = abs(r1_p / 3.2237 - 1)
let e2 = abs(r1_n / 3.2237 - 1)
let e3 = abs(r2a_p / 1.6039 - 1)
let e4 = abs(r2a_n / 1.6039 - 1)
let e5 = abs(r2b_p / 1.6039 - 1)
let e6 = abs(r2b_n / 1.6039 - 1)
* largest and smallest of two: (a + b +- |a - b|) / 2
let m12 = (e1 + e2 + abs(e1 - e2)) / 2
let m34 = (e3 + e4 + abs(e3 - e4)) / 2
let m56 = (e5 + e6 + abs(e5 - e6)) / 2
let m1234 = (m12 + m34 + abs(m12 - m34)) / 2
let emax = 50 * (m1234 + m56 + abs(m1234 - m56))
echo "cf_p_ff = $&cf_p"
echo "cf_n_ff = $&cf_n"
echo "c1_p_ff = $&c1_p"
echo "c1_n_ff = $&c1_n"
echo "c2a_p_ff = $&c2a_p"
echo "c2a_n_ff = $&c2a_n"
echo "c2b_p_ff = $&c2b_p"
echo "c2b_n_ff = $&c2b_n"
echo "c1_cf_p = $&r1_p"
echo "c1_cf_n = $&r1_n"
echo "c2a_cf_p = $&r2a_p"
echo "c2a_cf_n = $&r2a_n"
echo "c2b_cf_p = $&r2b_p"
echo "c2b_cf_n = $&r2b_n"
* a node that the cell lacks reads no capacitor: then no figure
let n1 = (cf_p + cf_n - abs(cf_p - cf_n)) / 2
let n2 = (c1_p + c1_n - abs(c1_p - c1_n)) / 2
let n3 = (c2a_p + c2a_n - abs(c2a_p - c2a_n)) / 2
let n4 = (c2b_p + c2b_n - abs(c2b_p - c2b_n)) / 2
let n12 = (n1 + n2 - abs(n1 - n2)) / 2
let n34 = (n3 + n4 - abs(n3 - n4)) / 2
let cmin = (n12 + n34 - abs(n12 - n34)) / 2
if cmin < 1
  echo "fir_ratios: a capacitor reads under 1 fF, so a node that the deck holds is missing"
else
  echo "ratio_err_pct = $&emax"
end
.endc
.end
