* Comparator and clock loop

* supplies, split for power per block
Vcomp vddc 0 {vdd}
Vclock vddk 0 {vdd}
Vlogic vddl 0 {vdd}

* bias line from a 200 nA reference diode
Iref vddl ibn 200n
XMR ibn ibn 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable windows through a kit inverter
* The source is inverted, so en is high 100 to 300 ns of every microsecond.
Ven enb_src 0 PULSE({vdd} 0 100n 100p 100p 200n 1u)
XEN en enb_src vddl 0 sg13g2_inv_1

* top nodes at 0.47 V, 1 mV either side of center between windows
.param center=0
Vinp srcp 0 PWL(0 {0.4705+center/2} 600n {0.4705+center/2} 610n {0.4695+center/2})
Vinn srcn 0 PWL(0 {0.4695-center/2} 600n {0.4695-center/2} 610n {0.4705-center/2})
Rinp srcp tp 1k
Rinn srcn tn 1k
Ctp tp 0 975f
Ctn tn 0 975f

* loop under test
XCOMP tp tn clkc outp outn valid validb vddc 0 ovelta_comp
XCLOCK en validb clkc ibn vddk 0 ovelta_sarclk

* logic bridge loads
Cop outp 0 2f
Con outn 0 2f
Cva valid 0 2f

.control
set num_threads=1

* find the input offset by bisection
* Each step reruns the first window's decisions with a DC input; reset keeps
* the sample's mismatch. A positive offset means that tp must exceed tn by
* that much for outp to win. The ends must decide opposite ways, else no
* offset is printed.
save v(outp) v(outn) v(vddc)
set low = -30e-3
set high = 30e-3
set bracket = 1
set offset_center = 0
foreach limit -30e-3 30e-3
  let step_center = $limit - 1e-3
  alterparam center = $&step_center
  reset
  tran 20p 170n 0 1n
  let last = length(v(outp)) - 1
  let decision = v(outp)[last] - v(outn)[last]
  if abs(decision) < 0.5*v(vddc)[last]
    set bracket = 0
  end
  if decision*($limit) < 0
    set bracket = 0
  end
end
if $bracket = 1
  repeat 11
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let step_center = middle - 1e-3
    alterparam center = $&step_center
    reset
    tran 20p 170n 0 1n
    let last = length(v(outp)) - 1
    if v(outp)[last] > v(outn)[last]
      set high = $middle
    else
      set low = $middle
    end
  end
  let found = ($low + $high)/2
  set offset_center = "$&found"
  let offset_mv = 1e3*found
  let offset_abs_mv = abs(offset_mv)
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
else
  echo "offset search: the decisions at -30 and +30 mV do not bracket the offset"
end

* center windows on the offset
* Each window then has 1 mV of overdrive whatever the sample's mismatch.
* Windows fixed at +-1 mV would decide alike on a sample whose offset passes
* 1 mV, and the latch would never flip.
destroy all
alterparam center = $offset_center
reset
save v(clkc) v(valid) v(outp) v(outn) v(en) i(Vcomp) i(Vclock) v(vddc)
tran 20p 2u 0 0.5n
let vhalf = 0.5*mean(v(vddc))

* time decisions, second of each window
meas tran clk_pos when v(clkc)=$&vhalf rise=2 td=100n
meas tran val_pos when v(valid)=$&vhalf rise=2 td=100n
meas tran clk_neg when v(clkc)=$&vhalf rise=2 td=1100n
meas tran val_neg when v(valid)=$&vhalf rise=2 td=1100n
let t_decide_ns = 1e9*max(vecmax(val_neg - clk_neg), vecmax(val_pos - clk_pos))
echo "t_decide_ns = $&t_decide_ns"

* time reset and delay
meas tran clk_fall when v(clkc)=$&vhalf fall=2 td=1100n
meas tran val_fall when v(valid)=$&vhalf fall=2 td=1100n
meas tran clk_next when v(clkc)=$&vhalf rise=3 td=1100n
let t_reset_ns = 1e9*(val_fall - clk_fall)
let t_delay_ns = 1e9*(clk_next - val_fall)
let t_cycle_ns = 1e9*(clk_next - clk_neg)
echo "t_reset_ns = $&t_reset_ns"
echo "t_delay_ns = $&t_delay_ns"
echo "t_cycle_ns = $&t_cycle_ns"

* time the first clock after enable
meas tran en_rise when v(en)=$&vhalf rise=1 td=1000n
meas tran clk_first when v(clkc)=$&vhalf rise=1 td=1000n
let t_first_ns = 1e9*(clk_first - en_rise)
echo "t_first_ns = $&t_first_ns"

* check every decision of both windows
let outd = v(outp) - v(outn)
meas tran val_first_pos when v(valid)=$&vhalf rise=1 td=100n
meas tran val_first_neg when v(valid)=$&vhalf rise=1 td=1100n
meas tran diff_pos min outd from=$&val_first_pos to=310n
meas tran diff_neg max outd from=$&val_first_neg to=1310n
let ok_pos = diff_pos gt vhalf
let ok_neg = diff_neg lt -vhalf
echo "ok_pos = $&ok_pos"
echo "ok_neg = $&ok_neg"

* count decisions in one enable period
let valid_high = v(valid) gt vhalf
let last = length(valid_high) - 1
let now_high = valid_high[1,last]
let was_high = valid_high[0,last-1]
let late = time[1,last] gt 1000n
let edge = (now_high gt was_high) * late
let decisions_per_us = mean(edge)*length(edge)
echo "decisions_per_us = $&decisions_per_us"

* check that outputs settle before valid rises
* The first negative decision flips the latch; settled means within 10%
* of the rails.
let v90 = 1.8*vhalf
let v10 = 0.2*vhalf
meas tran outn_up when v(outn)=$&v90 rise=1 td=1100n
meas tran outp_down when v(outp)=$&v10 fall=1 td=1100n
let t_order_ns = 1e9*(val_first_neg - max(outn_up, outp_down))
echo "t_order_ns = $&t_order_ns"

* measure power over one enable period
meas tran i_comp avg i(Vcomp) from=1000n to=2000n
meas tran i_clock avg i(Vclock) from=1000n to=2000n
let p_comp_uw = -1e6*i_comp*2*vhalf
let p_clock_uw = -1e6*i_clock*2*vhalf
let p_uw = p_comp_uw + p_clock_uw
echo "p_comp_uw = $&p_comp_uw"
echo "p_clock_uw = $&p_clock_uw"
echo "p_uw = $&p_uw"
.endc
.end
