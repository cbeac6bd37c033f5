Ovelta copy: residue copy error on the write caps
* Sampler, drivers, CDAC, FIR, OTA and bias with their own buffered controls,
* driven by bench edges through kit inverters. Each cycle samples
* x = 0.5 LSB + r and converts the mid-scale code 16 with the residue switch
* on, so the top nodes hold r; the copy writes delta = 8 r on C1 and C2a, and
* the held value is read just before the next sampling edge. 8 r is the delta
* that the taps are sized for: C_F is drawn 4.8% below C_dac/8, so that the
* OTA's finite gain and settling bring the copy back to 8 r between the
* corners (ovelta_fir).
* Nine warm-up conversions come first (the CMFB and the OTA's flying level
* shift settle from power-up), then residues of +-0.25 LSB, +-0.5 LSB and
* +-(0.5 LSB + 12 mV, 3 sigma of the 4 mV comparator offset limit), each
* copied in both orders (+r then -r, later -r then +r). Every measured copy
* prints its gain, held delta / (8 r), on C1 and C2 (tags: p/m sign,
* q = 0.25 LSB, h = 0.5 LSB, x = 0.5 LSB + 12 mV, 1/2 first/second order);
* err_pct is the worst over all of them. A second run with 2 us cycles
* (1.45 us copy) gives the settled value, which splits the error into
* static, settling and hold parts; the static part is the settled gain's
* distance from 8, so it holds the trim of C_F as well as the OTA's loss.

.param tper=1u tclk=750n long=0
.options reltol=1e-4 chgtol=1e-15 rshunt=1e12
.param lsb=62.5m

* supplies and reference
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vrefl 50
LREF vrefl vref 1n
XCREF vref 0 cap_cmim w=36.5u l=36.5u

* inputs x = 0.5 LSB + r of each cycle, stepped during the track phase; the
* param long selects the second run's sequence
.param x0={0.5*lsb}
VINP inps 0 PWL(0 {0.5+x0/2}
+ {0*tper+tclk+50n} {0.5+(x0+((1-long)*(0)+long*(0)))/2} {0*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2}
+ {1*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2} {1*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2}
+ {2*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2} {2*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {3*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {3*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {4*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {4*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2}
+ {5*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2} {5*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2}
+ {6*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2} {6*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {7*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {7*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {8*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {8*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2}
+ {9*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2} {9*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2}
+ {10*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2} {10*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {11*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {11*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {12*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {12*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2}
+ {13*tper+tclk+50n} {0.5+(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2} {13*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {14*tper+tclk+50n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {14*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(0)))/2}
+ {15*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.25*lsb)+long*(0)))/2} {15*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(0)))/2}
+ {16*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.25*lsb)+long*(0)))/2} {16*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {17*tper+tclk+50n} {0.5+(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {17*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {18*tper+tclk+50n} {0.5+(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {18*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {19*tper+tclk+50n} {0.5+(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {19*tper+tclk+50n+1n} {0.5+(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2})
VINN inns 0 PWL(0 {0.5-x0/2}
+ {0*tper+tclk+50n} {0.5-(x0+((1-long)*(0)+long*(0)))/2} {0*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2}
+ {1*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.5*lsb)))/2} {1*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2}
+ {2*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.5*lsb)))/2} {2*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {3*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {3*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {4*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {4*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2}
+ {5*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(+0.25*lsb)))/2} {5*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2}
+ {6*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(-0.25*lsb)))/2} {6*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2}
+ {7*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+0.5*lsb)))/2} {7*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2}
+ {8*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-0.5*lsb)))/2} {8*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2}
+ {9*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(+(0.5*lsb+12m))))/2} {9*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2}
+ {10*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(-(0.5*lsb+12m))))/2} {10*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {11*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {11*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {12*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {12*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2}
+ {13*tper+tclk+50n} {0.5-(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2} {13*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {14*tper+tclk+50n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {14*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(0)))/2}
+ {15*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.25*lsb)+long*(0)))/2} {15*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(0)))/2}
+ {16*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.25*lsb)+long*(0)))/2} {16*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2}
+ {17*tper+tclk+50n} {0.5-(x0+((1-long)*(-0.5*lsb)+long*(0)))/2} {17*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2}
+ {18*tper+tclk+50n} {0.5-(x0+((1-long)*(+0.5*lsb)+long*(0)))/2} {18*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2}
+ {19*tper+tclk+50n} {0.5-(x0+((1-long)*(-(0.5*lsb+12m))+long*(0)))/2} {19*tper+tclk+50n+1n} {0.5-(x0+((1-long)*(+(0.5*lsb+12m))+long*(0)))/2})
RINP inps inp 200
RINN inns inn 200

* controls, inverted here and once more by a kit inverter each
* (sampling edge at 0 of each cycle; the write switches close at 30 ns, about
* where the logic closes them at the first comparator rise, and hold C1 and
* C2a on the OTA outputs at their reset level through the conversion; end
* of conversion at 300 ns, where the reset opens; top switch closed at
* 302 ns; at the clock rise tclk the write switches open, the reset and the
* gates close, ordered by the cells)
VTS tsb 0 PULSE({vdd} 0 302n 100p 100p {tper-302n} {tper})
XTS ts tsb vdda 0 sg13g2_inv_1
VTRK trkb 0 PULSE({vdd} 0 {tclk} 100p 100p {tper-tclk+20n} {tper})
XTRK trk trkb vdda 0 sg13g2_inv_1
VCONV convb 0 PULSE({vdd} 0 22n 100p 100p {tclk-22n} {tper})
XCONV conv convb vdda 0 sg13g2_inv_1
VWR wrb 0 PULSE({vdd} 0 30n 100p 100p {tclk-30n} {tper})
XWR wr wrb vdda 0 sg13g2_inv_1
VRSTP rstp 0 PULSE(0 {vdd} 300n 100p 100p {tclk-300n} {tper})
XRST rst rstp vdda 0 sg13g2_inv_1
XSUM off vdda vdda 0 sg13g2_inv_1

* code 16 with the residue switch: P 100001, N 011111 (commands active low)
Xsmp inp inn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 trk son vdda 0 ovelta_sampler
Xdrv bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 vdda vdda vdda vdda 0 vdda 0 0 0 0 0 conv vref vdda 0 ovelta_drv
Xdac tp tn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 0 ovelta_cdac
Xfir tp tn vgp vgn outp outn ts rst off off off wr wr off son sdone vdda 0 ovelta_fir
Xota vgp vgn outp outn rst vcm ibn vdda 0 ovelta_ota
Xbias ibn vcm vdda 0 ovelta_bias
* the comparator's input load on the top nodes
Xcmp tp tn off cmpp cmpn valid validb vdda 0 ovelta_comp

.control
set num_threads=1
save v(xfir.c1p) v(xfir.c1n) v(xfir.c2ap) v(xfir.c2an)
* normal timing, 21 cycles: 9 warm-up, then 12 measured
tran 0.5n 21u 0 2n uic
let d1 = v(xfir.c1p) - v(xfir.c1n)
let d2 = v(xfir.c2ap) - v(xfir.c2an)
let err = 0
let hold = 0
let want = 8*0.015625
meas tran e1_pq1 find d1 at=9.749u
meas tran e2_pq1 find d2 at=9.749u
meas tran h1_pq1 find d1 at=9.998u
meas tran h2_pq1 find d2 at=9.998u
let gain_c1_pq1 = h1_pq1/want
let gain_c2_pq1 = h2_pq1/want
let t1 = abs(h1_pq1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_pq1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_pq1 - e1_pq1)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_pq1 - e2_pq1)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_pq1 = $&gain_c1_pq1"
echo "gain_c2_pq1 = $&gain_c2_pq1"
set s_e1_pq1 = "$&e1_pq1"
let want = 8*-0.015625
meas tran e1_mq1 find d1 at=10.749u
meas tran e2_mq1 find d2 at=10.749u
meas tran h1_mq1 find d1 at=10.998u
meas tran h2_mq1 find d2 at=10.998u
let gain_c1_mq1 = h1_mq1/want
let gain_c2_mq1 = h2_mq1/want
let t1 = abs(h1_mq1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_mq1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_mq1 - e1_mq1)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_mq1 - e2_mq1)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_mq1 = $&gain_c1_mq1"
echo "gain_c2_mq1 = $&gain_c2_mq1"
set s_e1_mq1 = "$&e1_mq1"
let want = 8*0.03125
meas tran e1_ph1 find d1 at=11.749u
meas tran e2_ph1 find d2 at=11.749u
meas tran h1_ph1 find d1 at=11.998u
meas tran h2_ph1 find d2 at=11.998u
let gain_c1_ph1 = h1_ph1/want
let gain_c2_ph1 = h2_ph1/want
let t1 = abs(h1_ph1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_ph1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_ph1 - e1_ph1)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_ph1 - e2_ph1)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_ph1 = $&gain_c1_ph1"
echo "gain_c2_ph1 = $&gain_c2_ph1"
set s_e1_ph1 = "$&e1_ph1"
let want = 8*-0.03125
meas tran e1_mh1 find d1 at=12.749u
meas tran e2_mh1 find d2 at=12.749u
meas tran h1_mh1 find d1 at=12.998u
meas tran h2_mh1 find d2 at=12.998u
let gain_c1_mh1 = h1_mh1/want
let gain_c2_mh1 = h2_mh1/want
let t1 = abs(h1_mh1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_mh1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_mh1 - e1_mh1)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_mh1 - e2_mh1)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_mh1 = $&gain_c1_mh1"
echo "gain_c2_mh1 = $&gain_c2_mh1"
set s_e1_mh1 = "$&e1_mh1"
let want = 8*0.04325
meas tran e1_px1 find d1 at=13.749u
meas tran e2_px1 find d2 at=13.749u
meas tran h1_px1 find d1 at=13.998u
meas tran h2_px1 find d2 at=13.998u
let gain_c1_px1 = h1_px1/want
let gain_c2_px1 = h2_px1/want
let t1 = abs(h1_px1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_px1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_px1 - e1_px1)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_px1 - e2_px1)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_px1 = $&gain_c1_px1"
echo "gain_c2_px1 = $&gain_c2_px1"
set s_e1_px1 = "$&e1_px1"
let want = 8*-0.04325
meas tran e1_mx1 find d1 at=14.749u
meas tran e2_mx1 find d2 at=14.749u
meas tran h1_mx1 find d1 at=14.998u
meas tran h2_mx1 find d2 at=14.998u
let gain_c1_mx1 = h1_mx1/want
let gain_c2_mx1 = h2_mx1/want
let t1 = abs(h1_mx1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_mx1 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_mx1 - e1_mx1)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_mx1 - e2_mx1)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_mx1 = $&gain_c1_mx1"
echo "gain_c2_mx1 = $&gain_c2_mx1"
set s_e1_mx1 = "$&e1_mx1"
let want = 8*-0.015625
meas tran e1_mq2 find d1 at=15.749u
meas tran e2_mq2 find d2 at=15.749u
meas tran h1_mq2 find d1 at=15.998u
meas tran h2_mq2 find d2 at=15.998u
let gain_c1_mq2 = h1_mq2/want
let gain_c2_mq2 = h2_mq2/want
let t1 = abs(h1_mq2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_mq2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_mq2 - e1_mq2)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_mq2 - e2_mq2)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_mq2 = $&gain_c1_mq2"
echo "gain_c2_mq2 = $&gain_c2_mq2"
set s_e1_mq2 = "$&e1_mq2"
let want = 8*0.015625
meas tran e1_pq2 find d1 at=16.749u
meas tran e2_pq2 find d2 at=16.749u
meas tran h1_pq2 find d1 at=16.998u
meas tran h2_pq2 find d2 at=16.998u
let gain_c1_pq2 = h1_pq2/want
let gain_c2_pq2 = h2_pq2/want
let t1 = abs(h1_pq2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_pq2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_pq2 - e1_pq2)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_pq2 - e2_pq2)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_pq2 = $&gain_c1_pq2"
echo "gain_c2_pq2 = $&gain_c2_pq2"
set s_e1_pq2 = "$&e1_pq2"
let want = 8*-0.03125
meas tran e1_mh2 find d1 at=17.749u
meas tran e2_mh2 find d2 at=17.749u
meas tran h1_mh2 find d1 at=17.998u
meas tran h2_mh2 find d2 at=17.998u
let gain_c1_mh2 = h1_mh2/want
let gain_c2_mh2 = h2_mh2/want
let t1 = abs(h1_mh2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_mh2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_mh2 - e1_mh2)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_mh2 - e2_mh2)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_mh2 = $&gain_c1_mh2"
echo "gain_c2_mh2 = $&gain_c2_mh2"
set s_e1_mh2 = "$&e1_mh2"
let want = 8*0.03125
meas tran e1_ph2 find d1 at=18.749u
meas tran e2_ph2 find d2 at=18.749u
meas tran h1_ph2 find d1 at=18.998u
meas tran h2_ph2 find d2 at=18.998u
let gain_c1_ph2 = h1_ph2/want
let gain_c2_ph2 = h2_ph2/want
let t1 = abs(h1_ph2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_ph2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_ph2 - e1_ph2)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_ph2 - e2_ph2)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_ph2 = $&gain_c1_ph2"
echo "gain_c2_ph2 = $&gain_c2_ph2"
set s_e1_ph2 = "$&e1_ph2"
let want = 8*-0.04325
meas tran e1_mx2 find d1 at=19.749u
meas tran e2_mx2 find d2 at=19.749u
meas tran h1_mx2 find d1 at=19.998u
meas tran h2_mx2 find d2 at=19.998u
let gain_c1_mx2 = h1_mx2/want
let gain_c2_mx2 = h2_mx2/want
let t1 = abs(h1_mx2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_mx2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_mx2 - e1_mx2)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_mx2 - e2_mx2)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_mx2 = $&gain_c1_mx2"
echo "gain_c2_mx2 = $&gain_c2_mx2"
set s_e1_mx2 = "$&e1_mx2"
let want = 8*0.04325
meas tran e1_px2 find d1 at=20.749u
meas tran e2_px2 find d2 at=20.749u
meas tran h1_px2 find d1 at=20.998u
meas tran h2_px2 find d2 at=20.998u
let gain_c1_px2 = h1_px2/want
let gain_c2_px2 = h2_px2/want
let t1 = abs(h1_px2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h2_px2 - want)/abs(want)*100
if t1 > err
  let err = t1
end
let t1 = abs(h1_px2 - e1_px2)/abs(want)*100
if t1 > hold
  let hold = t1
end
let t1 = abs(h2_px2 - e2_px2)/abs(want)*100
if t1 > hold
  let hold = t1
end
echo "gain_c1_px2 = $&gain_c1_px2"
echo "gain_c2_px2 = $&gain_c2_px2"
set s_e1_px2 = "$&e1_px2"
set s_err = "$&err"
set s_hold = "$&hold"

* long copy (2 us cycles, 1.45 us copy) for the settled value
alterparam long=1
alterparam tper=2u
alterparam tclk=1.75u
reset
tran 0.5n 22u 0 2n uic
let d1 = v(xfir.c1p) - v(xfir.c1n)
let static = 0
let settle = 0
let want = 8*0.015625
meas tran s1_pq1 find d1 at=11.749u
let t1 = abs(s1_pq1 - want)/abs(want)*100
if t1 > static
  let static = t1
end
let t1 = abs($s_e1_pq1 - s1_pq1)/abs(want)*100
if t1 > settle
  let settle = t1
end
let want = 8*-0.015625
meas tran s1_mq1 find d1 at=13.749u
let t1 = abs(s1_mq1 - want)/abs(want)*100
if t1 > static
  let static = t1
end
let t1 = abs($s_e1_mq1 - s1_mq1)/abs(want)*100
if t1 > settle
  let settle = t1
end
let want = 8*0.03125
meas tran s1_ph1 find d1 at=15.749u
let t1 = abs(s1_ph1 - want)/abs(want)*100
if t1 > static
  let static = t1
end
let t1 = abs($s_e1_ph1 - s1_ph1)/abs(want)*100
if t1 > settle
  let settle = t1
end
let want = 8*-0.03125
meas tran s1_mh1 find d1 at=17.749u
let t1 = abs(s1_mh1 - want)/abs(want)*100
if t1 > static
  let static = t1
end
let t1 = abs($s_e1_mh1 - s1_mh1)/abs(want)*100
if t1 > settle
  let settle = t1
end
let want = 8*0.04325
meas tran s1_px1 find d1 at=19.749u
let t1 = abs(s1_px1 - want)/abs(want)*100
if t1 > static
  let static = t1
end
let t1 = abs($s_e1_px1 - s1_px1)/abs(want)*100
if t1 > settle
  let settle = t1
end
let want = 8*-0.04325
meas tran s1_mx1 find d1 at=21.749u
let t1 = abs(s1_mx1 - want)/abs(want)*100
if t1 > static
  let static = t1
end
let t1 = abs($s_e1_mx1 - s1_mx1)/abs(want)*100
if t1 > settle
  let settle = t1
end
echo "err_pct = $s_err"
echo "static_pct = $&static"
echo "settle_pct = $&settle"
echo "hold_pct = $s_hold"
.endc
.end
