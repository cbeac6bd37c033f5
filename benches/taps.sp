Ovelta taps: top-node step of each sum against the residues
* The whole converter with its logic. At each sampling edge C1 and C2[sel]
* share charge with the top nodes; the step that this adds to V(tp)-V(tn)
* must be c1 r[n-1] - c2 r[n-2], where r[k] is the residue that conversion k
* left on the top nodes and c1 = 2 c2 = 1.9895 are the design taps. taps.tcl
* finds the instants from the logic's controls and prints the worst tap
* error of the sums of conversions 3 to 9. Conversions 0 and 1 find C1 and
* C2 marked empty after reset. The sum of conversion 2 is left out too, as
* in the first cut, whose first copy after power-up came out 5 to 7% shorter
* than the later copies at tt.
*
* The step and the residue share one scale. The copy pulls the whole top
* node (C_T = C_dac + C_p) back to the virtual ground, so C_F takes the
* charge C_T r and delta = -(C_T/C_F) r. At the sum, C_k with that delta
* shares charge with C_T, C1 and C2 while the bottom plates are held, and
* the top node moves by (C_k/C_F) / (1 + (C1 + C2)/C_T) r = c_k r, the
* architecture's tap. Referred to the input, step and residue would both
* gain the factor C_T/C_dac.

* The OTA starts from power-up: the charges on its floating input-gate nodes
* reach their steady values over about five copies (the sums of
* conversions 3 and 4 after power-up err by several percent, see the design
* failures), which a logic reset does not undo. So the deck converts five
* cycles first (four copies), pulses the logic reset at 5.1 to 5.5 us, and
* checks the conversions after that reset: conversion 0 samples at 6.25 us.
.param trst2=5.1u toff=5u
.include converter.inc
* a precision bench: the converter's drives with gear at chgtol 1e-15
.options method=gear reltol=1e-4 chgtol=1e-15 abstol=1e-12 vntol=1e-6

* inputs for residues of alternating sign
* Conversion 0 samples the centre of code 16 (0.5 LSB), so its residue is
* near zero and conversion 1 adds almost nothing from C1, whatever the copy
* gain. From then on each level puts y = x + f at the centre of code 16 plus
* a residue of -a, +a, -a, ... for a loop whose copy gain is gd; the top
* nodes hold those residues with the opposite sign. Other copy gains and
* offsets bend the later residues off this pattern. In a behavioural loop
* with copy gains 0.8 to 1.02 and offsets up to 0.1 LSB, a FIR that sums the
* C2 written one conversion ago errs in its worst sum of conversions 3 to 9
* by at least 67% of the norm that taps.tcl uses; with offsets up to
* 0.03 LSB that norm stays above 0.24 LSB in every sum. The warm-up
* conversions before the reset see x0.
.param lsb={2*vref/32} a=0.2 gd=0.9 c2d=0.99475 c1d={2*c2d}
.param x0={0.5*lsb} x1={(0.5-a)*lsb} x2={(0.5+a+gd*c1d*a)*lsb}
.param xodd={(0.5-a-gd*(c1d+c2d)*a)*lsb} xeven={(0.5+a+gd*(c1d+c2d)*a)*lsb}

* level n from toff + n + 0.6 us, while conversion n-1 copies
VINP inps 0 PWL(0 {0.5+x0/2} {toff+1.6u} {0.5+x0/2} {toff+1.61u} {0.5+x1/2}
+ {toff+2.6u} {0.5+x1/2} {toff+2.61u} {0.5+x2/2} {toff+3.6u} {0.5+x2/2} {toff+3.61u} {0.5+xodd/2}
+ {toff+4.6u} {0.5+xodd/2} {toff+4.61u} {0.5+xeven/2} {toff+5.6u} {0.5+xeven/2} {toff+5.61u} {0.5+xodd/2}
+ {toff+6.6u} {0.5+xodd/2} {toff+6.61u} {0.5+xeven/2} {toff+7.6u} {0.5+xeven/2} {toff+7.61u} {0.5+xodd/2}
+ {toff+8.6u} {0.5+xodd/2} {toff+8.61u} {0.5+xeven/2} {toff+9.6u} {0.5+xeven/2} {toff+9.61u} {0.5+xodd/2})
VINN inns 0 PWL(0 {0.5-x0/2} {toff+1.6u} {0.5-x0/2} {toff+1.61u} {0.5-x1/2}
+ {toff+2.6u} {0.5-x1/2} {toff+2.61u} {0.5-x2/2} {toff+3.6u} {0.5-x2/2} {toff+3.61u} {0.5-xodd/2}
+ {toff+4.6u} {0.5-xodd/2} {toff+4.61u} {0.5-xeven/2} {toff+5.6u} {0.5-xeven/2} {toff+5.61u} {0.5-xodd/2}
+ {toff+6.6u} {0.5-xodd/2} {toff+6.61u} {0.5-xeven/2} {toff+7.6u} {0.5-xeven/2} {toff+7.61u} {0.5-xodd/2}
+ {toff+8.6u} {0.5-xodd/2} {toff+8.61u} {0.5-xeven/2} {toff+9.6u} {0.5-xeven/2} {toff+9.61u} {0.5-xodd/2})

* run past the sum end (sdone) of conversion 9, sampled at 15.25 us; the
* data start at 5.6 us, after the reset, so that taps.tcl counts the
* conversions from that reset
.control
set num_threads=1
save v(xadc.tp) v(xadc.tn) v(xadc.ts) v(xadc.clkc) v(xadc.xfir.tsb) v(xadc.s1) v(xadc.s2a) v(xadc.s2b)
+ v(xadc.xfir.c1p) v(xadc.xfir.c1n) v(xadc.xfir.c2ap) v(xadc.xfir.c2an)
+ v(xadc.xfir.c2bp) v(xadc.xfir.c2bn) v(xadc.sdone)
tran 1n 15.35u 5.6u 2n uic
set wr_singlescale
set wr_vecnames
wrdata taps.dat v(xadc.tp) v(xadc.tn) v(xadc.ts) v(xadc.clkc) v(xadc.xfir.tsb) v(xadc.s1) v(xadc.s2a) v(xadc.s2b)
+ v(xadc.xfir.c1p) v(xadc.xfir.c1n) v(xadc.xfir.c2ap) v(xadc.xfir.c2an)
+ v(xadc.xfir.c2bp) v(xadc.xfir.c2bn) v(xadc.sdone)
.endc
.end
