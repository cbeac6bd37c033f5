Ovelta copy: residue copy error on the write caps
* The circuit and its sources are in copy.inc: each cycle copies 8 r onto
* C1 and C2a, and the held value is read just before the next sampling edge.
* Nine warm-up conversions come first (the CMFB and the OTA's flying level
* shift settle from power-up), then residues of +-0.25 LSB, +-0.5 LSB and
* +-(0.5 LSB + 12 mV, 3 sigma of the 4 mV comparator offset limit), each
* copied in both orders (+r then -r, later -r then +r). Every measured copy
* prints its gain, held delta / (8 r), on C1 and C2 (tags: p/m sign,
* q = 0.25 LSB, h = 0.5 LSB, x = 0.5 LSB + 12 mV, 1/2 first/second order);
* err_pct is the worst over all of them, hold_pct the worst change of the
* delta from the end of the copy to the held read. Each held delta is also
* written with its residue to copy_points.txt, where benches/copyfit.tcl
* fits the copy of each cap as a line, held = 8 g r + o, for the rows on the
* mismatch samples. copy_parts.sp (make
* copy-parts, outside CI) splits the error into static and settling parts.

.include copy.inc

.control
set num_threads=1
save v(xfir.c1p) v(xfir.c1n) v(xfir.c2ap) v(xfir.c2an)
* normal timing, 21 cycles: 9 warm-up, then 12 measured
tran 0.5n 21u 0 2n uic
let d1 = v(xfir.c1p) - v(xfir.c1n)
let d2 = v(xfir.c2ap) - v(xfir.c2an)
let err = 0
let hold = 0
* the residue r of each measured cycle k = 0..11 (cycle 9 + k), in the
* order of the tags; the copy is read at its end, 9.749 us + k us, and held,
* 9.998 us + k us
compose rs values 0.015625 (-0.015625) 0.03125 (-0.03125) 0.04325 (-0.04325) (-0.015625) 0.015625 (-0.03125) 0.03125 (-0.04325) 0.04325
* each held delta with its residue, for the line fit of benches/copyfit.tcl
echo "cap r held_v" > copy_points.txt
let k = 0
foreach tag pq1 mq1 ph1 mh1 px1 mx1 mq2 pq2 mh2 ph2 mx2 px2
  let want = 8*rs[k]
  let tend = 9.749u + k*1u
  let theld = 9.998u + k*1u
  meas tran e1_$tag find d1 at=$&tend
  meas tran e2_$tag find d2 at=$&tend
  meas tran h1_$tag find d1 at=$&theld
  meas tran h2_$tag find d2 at=$&theld
  let e1 = e1_$tag
  let e2 = e2_$tag
  let h1 = h1_$tag
  let h2 = h2_$tag
  let gain_c1 = h1/want
  let gain_c2 = h2/want
  let t1 = abs(h1 - want)/abs(want)*100
  if t1 > err
    let err = t1
  end
  let t1 = abs(h2 - want)/abs(want)*100
  if t1 > err
    let err = t1
  end
  let t1 = abs(h1 - e1)/abs(want)*100
  if t1 > hold
    let hold = t1
  end
  let t1 = abs(h2 - e2)/abs(want)*100
  if t1 > hold
    let hold = t1
  end
  echo "gain_c1_$tag = $&gain_c1"
  echo "gain_c2_$tag = $&gain_c2"
  let r = rs[k]
  echo "c1 $&r $&h1" >> copy_points.txt
  echo "c2 $&r $&h2" >> copy_points.txt
  let k = k + 1
end
echo "err_pct = $&err"
echo "hold_pct = $&hold"
.endc
.end
