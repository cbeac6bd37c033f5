Ovelta copy: residue copy error on the write caps
* Sampler, drivers, CDAC, FIR, OTA and bias with their own buffered controls,
* driven by bench edges through kit inverters. Each cycle samples
* x = 0.5 LSB + r and converts the mid-scale code 16 with the residue switch
* on, so the top nodes hold r; the copy writes delta = (C_dac/C_F) r = 8 r on
* C1 and C2a, and the held value is read just before the next sampling edge.
* A second run with a long copy gives the settled value, which splits the
* error into static, settling and hold parts.

.param tper=1u tclk=750n
.options reltol=1e-4 rshunt=1e12
.param lsb=62.5m
.param r1={0.25*lsb} r2={-0.25*lsb} r3={0.5*lsb} r4={-0.5*lsb}
.param r5={0.5*lsb+20m} r6={-0.5*lsb-20m}

* supplies and reference
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vrefl 50
LREF vrefl vref 1n
XCREF vref 0 cap_cmim w=36.5u l=36.5u

* inputs x = 0.5 LSB + r of each cycle, stepped during the track phase
.param x0={0.5*lsb}
VINP inps 0 PWL(0 {0.5+x0/2}
+ {tclk+50n} {0.5+x0/2} {tclk+51n} {0.5+(x0+r1)/2}
+ {tper+tclk+50n} {0.5+(x0+r1)/2} {tper+tclk+51n} {0.5+(x0+r2)/2}
+ {2*tper+tclk+50n} {0.5+(x0+r2)/2} {2*tper+tclk+51n} {0.5+(x0+r3)/2}
+ {3*tper+tclk+50n} {0.5+(x0+r3)/2} {3*tper+tclk+51n} {0.5+(x0+r4)/2}
+ {4*tper+tclk+50n} {0.5+(x0+r4)/2} {4*tper+tclk+51n} {0.5+(x0+r5)/2}
+ {5*tper+tclk+50n} {0.5+(x0+r5)/2} {5*tper+tclk+51n} {0.5+(x0+r6)/2})
VINN inns 0 PWL(0 {0.5-x0/2}
+ {tclk+50n} {0.5-x0/2} {tclk+51n} {0.5-(x0+r1)/2}
+ {tper+tclk+50n} {0.5-(x0+r1)/2} {tper+tclk+51n} {0.5-(x0+r2)/2}
+ {2*tper+tclk+50n} {0.5-(x0+r2)/2} {2*tper+tclk+51n} {0.5-(x0+r3)/2}
+ {3*tper+tclk+50n} {0.5-(x0+r3)/2} {3*tper+tclk+51n} {0.5-(x0+r4)/2}
+ {4*tper+tclk+50n} {0.5-(x0+r4)/2} {4*tper+tclk+51n} {0.5-(x0+r5)/2}
+ {5*tper+tclk+50n} {0.5-(x0+r5)/2} {5*tper+tclk+51n} {0.5-(x0+r6)/2})
RINP inps inp 200
RINN inns inn 200

* controls, inverted here and once more by a kit inverter each
* (sampling edge at 0 of each cycle; end of conversion at 300 ns, where the
* reset opens and the write switches close, the FIR cell ordering the two;
* top switch closed at 302 ns; at the clock rise tclk the write switches
* open, the reset and the gates close, ordered by the cells)
VTS tsb 0 PULSE({vdd} 0 302n 100p 100p {tper-302n} {tper})
XTS ts tsb vdda 0 sg13g2_inv_1
VTRK trkb 0 PULSE({vdd} 0 {tclk} 100p 100p {tper-tclk+20n} {tper})
XTRK trk trkb vdda 0 sg13g2_inv_1
VCONV convb 0 PULSE({vdd} 0 22n 100p 100p {tclk-22n} {tper})
XCONV conv convb vdda 0 sg13g2_inv_1
VWR wrb 0 PULSE({vdd} 0 300n 100p 100p {tclk-300n} {tper})
XWR wr wrb vdda 0 sg13g2_inv_1
VRSTP rstp 0 PULSE(0 {vdd} 300n 100p 100p {tclk-300n} {tper})
XRST rst rstp vdda 0 sg13g2_inv_1
XSUM off vdda vdda 0 sg13g2_inv_1

* code 16 with the residue switch: P 100001, N 011111
Xsmp inp inn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 trk vdda 0 ovelta_sampler
Xdrv bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
+ vdda 0 0 0 0 vdda 0 vdda vdda vdda vdda vdda conv vref vdda 0 ovelta_drv
Xdac tp tn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 0 ovelta_cdac
Xfir tp tn vgp vgn outp outn ts rst off off off wr wr off vdda 0 ovelta_fir
Xota vgp vgn outp outn rst vcm ibn vdda 0 ovelta_ota
Xbias ibn vcm vdda 0 ovelta_bias
* the comparator's input load on the top nodes
Xcmp tp tn off cmpp cmpn valid vdda 0 ovelta_comp

.control
set num_threads=1
save v(xfir.c1p) v(xfir.c1n) v(xfir.c2ap) v(xfir.c2an)
let lsb = 62.5m
let r = vector(7)
let r[1] = 0.25*lsb
let r[2] = -0.25*lsb
let r[3] = 0.5*lsb
let r[4] = -0.5*lsb
let r[5] = 0.5*lsb + 20m
let r[6] = -0.5*lsb - 20m
let gain = 8

* normal timing
tran 0.5n 7u 0 2n uic
let d1 = v(xfir.c1p) - v(xfir.c1n)
let d2 = v(xfir.c2ap) - v(xfir.c2an)
let err = 0
let hold = 0
let err_offset = 0
foreach j 1 2 3 4 5 6
  let t_end = $j*1u + 749n
  let t_held = ($j+1)*1u - 2n
  meas tran e1_$j find d1 at=$&t_end
  meas tran e2_$j find d2 at=$&t_end
  meas tran h1_$j find d1 at=$&t_held
  meas tran h2_$j find d2 at=$&t_held
  let want = gain*r[$j]
  let eh1 = abs(h1_$j - want)/abs(want)*100
  let eh2 = abs(h2_$j - want)/abs(want)*100
  let ehold1 = abs(h1_$j - e1_$j)/abs(want)*100
  let ehold2 = abs(h2_$j - e2_$j)/abs(want)*100
  let held1 = h1_$j
  let held2 = h2_$j
  echo "residue $j: wanted $&want V, held C1 $&held1 V, C2 $&held2 V"
  if $j < 5
    if eh1 > err
      let err = eh1
    end
    if eh2 > err
      let err = eh2
    end
    if ehold1 > hold
      let hold = ehold1
    end
    if ehold2 > hold
      let hold = ehold2
    end
  else
    if eh1 > err_offset
      let err_offset = eh1
    end
    if eh2 > err_offset
      let err_offset = eh2
    end
  end
end
* keep the first run's results across the second run's plot
set err_s = "$&err"
set hold_s = "$&hold"
set offset_s = "$&err_offset"
set end1 = "$&e1_1"
set end2 = "$&e1_2"
set end3 = "$&e1_3"
set end4 = "$&e1_4"

* long copy for the settled value
alterparam tper=3u
alterparam tclk=2.75u
reset
tran 0.5n 15u 0 2n uic
let d1 = v(xfir.c1p) - v(xfir.c1n)
let lsb = 62.5m
let r = vector(5)
let r[1] = 0.25*lsb
let r[2] = -0.25*lsb
let r[3] = 0.5*lsb
let r[4] = -0.5*lsb
let end_norm = vector(5)
let end_norm[1] = $end1
let end_norm[2] = $end2
let end_norm[3] = $end3
let end_norm[4] = $end4
let gain = 8
let static = 0
let settle = 0
foreach j 1 2 3 4
  let t_end = $j*3u + 2.749u
  meas tran s1_$j find d1 at=$&t_end
  let want = gain*r[$j]
  let es = abs(s1_$j - want)/abs(want)*100
  let et = abs(end_norm[$j] - s1_$j)/abs(want)*100
  if es > static
    let static = es
  end
  if et > settle
    let settle = et
  end
end
echo "err_pct = $err_s"
echo "static_pct = $&static"
echo "settle_pct = $&settle"
echo "hold_pct = $hold_s"
echo "err_offset_pct = $offset_s"
.endc
.end
