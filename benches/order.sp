Ovelta order: margins of the ordered switch edges
* Sampler, drivers, CDAC, FIR, OTA and bias with their own buffered controls.
* The bench commands each ordered pair at the same instant (cycle 1), and the
* sampler 1 ns before the sums (cycle 2), so every margin printed comes from
* the cells' own interlocks and delays, not from the order of the commands.
* A switch is off once its n gate is below 10% and its p gate above 90% of
* the supply; it starts to close when either gate crosses the same levels
* the other way. Each margin is start of the later switch minus off of the
* earlier one, the smallest over both cycles.
* The FIR cell's sum handshake sdone (crossing half the supply) must rise
* only while the sums are on, and fall only once they are off: the logic
* ends the sum at its rise and turns the drivers on at its fall. The bench
* holds the sums for tsum = 40 ns, longer than the cell's sum delay at every
* corner (about 29 ns at slow), so sdone rises within the commanded sum.

.options reltol=1e-4 chgtol=1e-15 rshunt=1e12
.param tper=1u tclk=750n teoc=300n tsum=40n

* supplies and reference
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vrefl 50
LREF vrefl vref 1n
XCREF vref 0 cap_cmim w=36.5u l=36.5u

* inputs, +0.25 LSB differential, CM 0.5 V
VINP inps 0 0.5078
VINN inns 0 0.4922
RINP inps inp 200
RINN inns inn 200

* controls, inverted here and once more by a kit inverter each
* Cycle 0 (0 to 1 us) warms up. Sampling edges at 1 and 2 us, end of
* conversion at 1.3 and 2.3 us, clock rises at 1.75 and 2.75 us. With a copy
* the logic leaves ts low until the clock rise and the FIR cell closes the
* top switch itself. The write commands rise as the sum commands fall, as
* the logic makes them at the first comparator rise. In cycle 2 the
* sampler's trk falls 1 ns before the sum commands.
VTS tsb 0 PWL(0 0 {tper} 0 {tper+0.1n} {vdd} {tper+tclk} {vdd} {tper+tclk+0.1n} 0
+ {2*tper} 0 {2*tper+0.1n} {vdd} {2*tper+tclk} {vdd} {2*tper+tclk+0.1n} 0)
XTS ts tsb vdda 0 sg13g2_inv_1
VRST rstp 0 PWL(0 0 {teoc} 0 {teoc+0.1n} {vdd} {tclk} {vdd} {tclk+0.1n} 0
+ {tper+teoc} 0 {tper+teoc+0.1n} {vdd} {tper+tclk} {vdd} {tper+tclk+0.1n} 0
+ {2*tper+teoc} 0 {2*tper+teoc+0.1n} {vdd} {2*tper+tclk} {vdd} {2*tper+tclk+0.1n} 0)
XRST rst rstp vdda 0 sg13g2_inv_1
VWR wrb 0 PWL(0 {vdd} {tsum} {vdd} {tsum+0.1n} 0 {tclk} 0 {tclk+0.1n} {vdd}
+ {tper+tsum} {vdd} {tper+tsum+0.1n} 0 {tper+tclk} 0 {tper+tclk+0.1n} {vdd}
+ {2*tper+tsum} {vdd} {2*tper+tsum+0.1n} 0 {2*tper+tclk} 0 {2*tper+tclk+0.1n} {vdd})
XWR wr wrb vdda 0 sg13g2_inv_1
VSUM sumb 0 PWL(0 {vdd} {tper} {vdd} {tper+0.1n} 0 {tper+tsum} 0 {tper+tsum+0.1n} {vdd}
+ {2*tper} {vdd} {2*tper+0.1n} 0 {2*tper+tsum} 0 {2*tper+tsum+0.1n} {vdd})
XSUM sum sumb vdda 0 sg13g2_inv_1
VTRK trkb 0 PWL(0 0 {tper+tsum} 0 {tper+tsum+0.1n} {vdd} {tper+tclk} {vdd} {tper+tclk+0.1n} 0
+ {2*tper+tsum-1n} 0 {2*tper+tsum-0.9n} {vdd} {2*tper+tclk} {vdd} {2*tper+tclk+0.1n} 0)
XTRK trk trkb vdda 0 sg13g2_inv_1
VCONV convb 0 PWL(0 {vdd} {tper+tsum+7n} {vdd} {tper+tsum+7.1n} 0 {tper+tclk} 0 {tper+tclk+0.1n} {vdd}
+ {2*tper+tsum+7n} {vdd} {2*tper+tsum+7.1n} 0 {2*tper+tclk} 0 {2*tper+tclk+0.1n} {vdd})
XCONV conv convb vdda 0 sg13g2_inv_1
XOFF off vdda vdda 0 sg13g2_inv_1

* code 16 with the residue switch: P 100001, N 011111 (commands active low)
Xsmp inp inn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 trk son vdda 0 ovelta_sampler
Xdrv bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
+ 0 vdda vdda vdda vdda 0 vdda 0 0 0 0 0 conv vref vdda 0 ovelta_drv
Xdac tp tn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 0 ovelta_cdac
Xfir tp tn vgp vgn outp outn ts rst sum sum off wr wr off son sdone vdda 0 ovelta_fir
Xota vgp vgn outp outn rst vcm ibn vdda 0 ovelta_ota
Xbias ibn vcm vdda 0 ovelta_bias
Xcmp tp tn off cmpp cmpn valid validb vdda 0 ovelta_comp

.control
set num_threads=1
save v(vdda) v(xfir.tsg) v(xfir.tsb) v(xfir.rstg) v(xfir.rstn) v(xfir.w1g) v(xfir.w1b)
+ v(xfir.w2ag) v(xfir.w2ab) v(xfir.s1g) v(xfir.s1gb) v(xfir.s2ag) v(xfir.s2agb)
+ v(xsmp.trkg) v(xsmp.trkb) v(xdrv.convg) v(xdrv.convb) v(sdone)
tran 0.1n 3u 0 0.5n uic
let vlow = 0.1*mean(v(vdda))
let vhigh = 0.9*mean(v(vdda))
let vhalf = 0.5*mean(v(vdda))

* switch state levels: off once both are below zero, started once either is above
let top_n = v(xfir.tsg) - vlow
let top_p = vhigh - v(xfir.tsb)
let reset_n = v(xfir.rstg) - vlow
let reset_p = vhigh - v(xfir.rstn)
let write1_n = v(xfir.w1g) - vlow
let write1_p = vhigh - v(xfir.w1b)
let write2_n = v(xfir.w2ag) - vlow
let write2_p = vhigh - v(xfir.w2ab)
let sum1_n = v(xfir.s1g) - vlow
let sum1_p = vhigh - v(xfir.s1gb)
let sum2_n = v(xfir.s2ag) - vlow
let sum2_p = vhigh - v(xfir.s2agb)
let track_n = v(xsmp.trkg) - vlow
let track_p = vhigh - v(xsmp.trkb)
let drive_n = v(xdrv.convg) - vlow
let drive_p = vhigh - v(xdrv.convb)

* each switch's on level, the larger of its two gate levels
let top = top_n*(top_n ge top_p) + top_p*(top_p gt top_n)
let reset = reset_n*(reset_n ge reset_p) + reset_p*(reset_p gt reset_n)
let write1 = write1_n*(write1_n ge write1_p) + write1_p*(write1_p gt write1_n)
let write2 = write2_n*(write2_n ge write2_p) + write2_p*(write2_p gt write2_n)
let sum1 = sum1_n*(sum1_n ge sum1_p) + sum1_p*(sum1_p gt sum1_n)
let sum2 = sum2_n*(sum2_n ge sum2_p) + sum2_p*(sum2_p gt sum2_n)
let track = track_n*(track_n ge track_p) + track_p*(track_p gt track_n)
let drive = drive_n*(drive_n ge drive_p) + drive_p*(drive_p gt drive_n)

* margins in both commanded cycles
let eoc_reset_top_ns = 1e9
let edge_sum_write_ns = 1e9
let edge_top_sum_ns = 1e9
let edge_sum_track_ns = 1e9
let edge_sum_sdone_ns = 1e9
let edge_sdone_sum_ns = 1e9
let rise_write_reset_ns = 1e9
let rise_write_track_ns = 1e9
let rise_drive_track_ns = 1e9
foreach k 1 2
  let t_edge = $k*1u - 5n
  let t_eoc = $k*1u + 280n
  let t_rise = $k*1u + 740n

  * end of conversion: reset off, then top switch on
  meas tran reset_off$k when reset=0 fall=1 td=$&t_eoc
  meas tran top_on$k when top=0 rise=1 td=$&t_eoc
  let m = 1e9*(top_on$k - reset_off$k)
  echo "cycle $k: reset off to top switch on $&m ns"
  if m < eoc_reset_top_ns
    let eoc_reset_top_ns = m
  end

  * sampling edge: top switch off, sums on; sums off, then sampler opens
  meas tran top_off$k when top=0 fall=1 td=$&t_edge
  meas tran sum1_on$k when sum1=0 rise=1 td=$&t_edge
  meas tran sum2_on$k when sum2=0 rise=1 td=$&t_edge
  meas tran sum1_off$k when sum1=0 fall=1 td=$&t_edge
  meas tran sum2_off$k when sum2=0 fall=1 td=$&t_edge
  meas tran track_off$k when track=0 fall=1 td=$&t_edge
  let m = 1e9*(min(sum1_on$k, sum2_on$k) - top_off$k)
  echo "cycle $k: top switch off to sum on $&m ns"
  if m < edge_top_sum_ns
    let edge_top_sum_ns = m
  end
  let m = 1e9*(track_off$k - max(sum1_off$k, sum2_off$k))
  echo "cycle $k: sum off to sampler open $&m ns"
  if m < edge_sum_track_ns
    let edge_sum_track_ns = m
  end

  * sum handshake: sdone rises with the sums on (the sum's length), falls
  * once they are off
  meas tran sdone_rise$k when v(sdone)=$&vhalf rise=1 td=$&t_edge
  meas tran sdone_fall$k when v(sdone)=$&vhalf fall=1 td=$&t_edge
  let m = 1e9*(sdone_rise$k - max(sum1_on$k, sum2_on$k))
  echo "cycle $k: sum on to sdone rise $&m ns"
  if m < edge_sum_sdone_ns
    let edge_sum_sdone_ns = m
  end
  let m = 1e9*(sdone_fall$k - max(sum1_off$k, sum2_off$k))
  echo "cycle $k: sum off to sdone fall $&m ns"
  if m < edge_sdone_sum_ns
    let edge_sdone_sum_ns = m
  end

  * end of the sum: sums off, then write switches on (the caps charge on
  * the OTA outputs through the conversion)
  meas tran write1_on$k when write1=0 rise=1 td=$&t_edge
  meas tran write2_on$k when write2=0 rise=1 td=$&t_edge
  let m = 1e9*(min(write1_on$k, write2_on$k) - max(sum1_off$k, sum2_off$k))
  echo "cycle $k: sum off to write switch on $&m ns"
  if m < edge_sum_write_ns
    let edge_sum_write_ns = m
  end

  * clock rise: write switches and drivers off, then reset and sampler on
  meas tran write1_off$k when write1=0 fall=1 td=$&t_rise
  meas tran write2_off$k when write2=0 fall=1 td=$&t_rise
  meas tran drive_off$k when drive=0 fall=1 td=$&t_rise
  meas tran reset_on$k when reset=0 rise=1 td=$&t_rise
  meas tran track_on$k when track=0 rise=1 td=$&t_rise
  let write_off = max(write1_off$k, write2_off$k)
  let m = 1e9*(reset_on$k - write_off)
  echo "cycle $k: write off to reset on $&m ns"
  if m < rise_write_reset_ns
    let rise_write_reset_ns = m
  end
  let m = 1e9*(track_on$k - write_off)
  echo "cycle $k: write off to sampler closed $&m ns"
  if m < rise_write_track_ns
    let rise_write_track_ns = m
  end
  let m = 1e9*(track_on$k - drive_off$k)
  echo "cycle $k: drivers off to sampler closed $&m ns"
  if m < rise_drive_track_ns
    let rise_drive_track_ns = m
  end
end

* report each pair and the smallest
echo "eoc_reset_top_ns = $&eoc_reset_top_ns"
echo "edge_sum_write_ns = $&edge_sum_write_ns"
echo "edge_top_sum_ns = $&edge_top_sum_ns"
echo "edge_sum_track_ns = $&edge_sum_track_ns"
echo "edge_sum_sdone_ns = $&edge_sum_sdone_ns"
echo "edge_sdone_sum_ns = $&edge_sdone_sum_ns"
echo "rise_write_reset_ns = $&rise_write_reset_ns"
echo "rise_write_track_ns = $&rise_write_track_ns"
echo "rise_drive_track_ns = $&rise_drive_track_ns"
let margin_ns = min(eoc_reset_top_ns, edge_sum_write_ns)
let margin_ns = min(margin_ns, edge_top_sum_ns)
let margin_ns = min(margin_ns, edge_sum_track_ns)
let margin_ns = min(margin_ns, edge_sum_sdone_ns)
let margin_ns = min(margin_ns, edge_sdone_sum_ns)
let margin_ns = min(margin_ns, rise_write_reset_ns)
let margin_ns = min(margin_ns, rise_write_track_ns)
let margin_ns = min(margin_ns, rise_drive_track_ns)
echo "margin_ns = $&margin_ns"
.endc
.end
