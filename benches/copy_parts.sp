Ovelta copy parts: static and settling parts of the residue copy error
* Run by make copy-parts (benches/copy_parts.toml), outside CI; copy.sp
* gives err_pct and hold_pct. The circuit and its sources are in copy.inc.
* The normal run (1 us cycles, 750 ns clock rise) is run again for the ends
* of the first-order copies on C1 (e1, as copy.sp reads them). A second
* run with 2 us cycles (1.45 us copy) copies the same six residues in
* cycles 5 to 10 after four warm-up cycles, and its end of copy is the
* settled value s1. static_pct is the settled gain's distance from 8, the
* worst |s1 - 8 r| / |8 r|, so it holds the trim of C_F as well as the
* OTA's loss; settle_pct is the worst |e1 - s1| / |8 r|.

.include copy.inc

.control
set num_threads=1
save v(xfir.c1p) v(xfir.c1n) v(xfir.c2ap) v(xfir.c2an)
* normal timing, 21 cycles: 9 warm-up, then the first-order copies in
* cycles 9 to 14, read at their end, 9.749 us + k us
tran 0.5n 21u 0 2n uic
let d1 = v(xfir.c1p) - v(xfir.c1n)
* e1 of each case, kept as text through the second run as copy.sp prints it
set e1s = ( )
let k = 0
foreach tag pq1 mq1 ph1 mh1 px1 mx1
  let tend = 9.749u + k*1u
  meas tran e1_$tag find d1 at=$&tend
  let e1 = e1_$tag
  set e1s = ( $e1s "$&e1" )
  let k = k + 1
end

* long copy (2 us cycles, 1.45 us copy) for the settled value, read at the
* end of the copy in cycle 5 + k, 11.749 us + k 2 us
alterparam long=1
alterparam tper=2u
alterparam tclk=1.75u
reset
tran 0.5n 22u 0 2n uic
let d1 = v(xfir.c1p) - v(xfir.c1n)
let static = 0
let settle = 0
compose rs values 0.015625 (-0.015625) 0.03125 (-0.03125) 0.04325 (-0.04325)
let k = 0
foreach tag pq1 mq1 ph1 mh1 px1 mx1
  let want = 8*rs[k]
  let tend = 11.749u + k*2u
  let n = k + 1
  meas tran s1_$tag find d1 at=$&tend
  let s1 = s1_$tag
  let t1 = abs(s1 - want)/abs(want)*100
  if t1 > static
    let static = t1
  end
  let t1 = abs($e1s[$&n] - s1)/abs(want)*100
  if t1 > settle
    let settle = t1
  end
  let k = k + 1
end
echo "static_pct = $&static"
echo "settle_pct = $&settle"
.endc
.end
