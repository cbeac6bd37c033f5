# Design failures

Each entry gives what failed, why, and what changed. Runs are named by the
bench and corner that showed the failure.

## Comparator cycle in the track half never decided
The first sequence timed the OTA reset and the closing of the sampling gates
at the clock rise with one comparator cycle in the clock-high half. In a
whole-converter run (tt) that decision took 236 ns or never came: the
comparator inputs were the top nodes sitting on the OTA virtual grounds, with
almost no differential signal and a common mode set only by charge.
Fix: nothing happens on the comparator while the clock is high. The orders at
the clock rise are made inside the cells. The FIR cell closes the OTA reset only
once every write-switch gate is low, and closes a write switch only once the
reset gate is low; the sampler's gate buffer has a slow rising edge (5 to 10 ns)
and a fast falling edge, and the drivers' enable has a 1.2 to 2 ns rising
delay, so the gates close after the drivers and write switches are off.

## Logic reset never applied in simulation
The bench held rst_n low from time zero, so the asynchronous resets in the RTL
never saw a falling edge; Verilator started every register at 0, the empty
marks of the write caps were clear, and the first sum shared charge with caps
at 0 V, pulling both top nodes down by 220 mV.
Fix: the converter benches pulse reset (high, low from 0.1 to 0.5 us, high).

## NMOS-only switches at mid-rail at the slow corner
The top, reset and sum switches were single NMOS devices. At the slow corner
(1.08 V, 0 C) with the virtual grounds at vcm (0.52 V) a 1 um NMOS is about
65 kOhm, which stretches the copy and leaves the sum unsettled.
Fix: transmission gates, 3/6 um for the top and sum switches (about 10 kOhm at
slow) and 1/2 um for the reset and write switches.

## Regenerative snap in the comparator clock stopped the transient
sarclk pulled its few-fF ramp node to ground with positive feedback once the
sense inverter tripped. The whole-converter transient (tt) stopped there with
'timestep too small'.
Fix: the snap transistor was removed; the ramp runs to ground on its 200 nA
sink, which costs about 0.07 uW of crowbar current in the long-channel sense
inverter, and the delay is now 24 to 29 ns over the corners (bench comp).
This run had rshunt set and trtol at 1 (see 'Transient stops with timestep
too small' below), which may have shared the blame.

## Shared driver rails stopped the transient
A driver variant with one enable pair per side, shared by all plates through
common VREF and VSS rails, left the rails floating while tracking; the
transient (tt) stopped with 'timestep too small' at the reference node.
Fix: each plate has its own enable in series with its switch (6 devices a
plate instead of 10 for NAND/NOR gating). This run too had rshunt set and
trtol at 1.

## Operating point of the converter
The operating point of the whole converter does not converge (latches and
floating switch nodes); ngspice then falls back to a transient operating
point that can leave latches metastable.
Fix: the converter and copy benches start with uic from zero and pulse the
logic reset; rshunt of 1 Tohm ties the floating switch nodes.

## Comparator and comparator clock, first cut
At the slow corner the comparator decided the wrong sign because the latch
gates sat on the StrongARM output nodes and loaded them by state; identical
isolating inverters on both sides fixed it. A MIM capacitor on the sarclk ramp
node stopped the slow-corner operating point from converging; the device
capacitances now set the delay. A PMOS-threshold sense stage gave 12.6 to 33 ns
of delay over the corners; a supply-tracking inverter gives 20.7 to 24.7 ns.

## Transient stops with 'timestep too small'
Whole-converter runs stopped with 'timestep too small' (no node named) at the
moment the comparator clock starts to rise, after the sarclk ramp has crossed
the trip point of its sense inverter. Seen with the default chgtol: function
at slow after 24 and 34 us, at fast after 38 us, function_tt at tt after
14 us with reltol 1e-3. The runs are deterministic, so a given deck at a
given corner either always completes or always stops at the same time.
Tried without success before the cause was found: reltol 1e-3; 'set
xtrtol=7'; dropping rshunt; step limits of 1, 2 and 5 ns; itl4=100,
maxord=2, gmin=1e-15; a 0.5 um sense inverter; a MOS or a MIM timing
capacitor on the ramp; a plain inverter in place of the clock NAND3; an ideal
current in place of the ramp's mirror.
Cause: each stop is a NaN, not a stiff node. With the default chgtol
(1e-14 C) the few-fF nodes of the comparator clock chain carry too little
charge for the truncation-error test, so one step of 0.4 to 1.9 ns spans a
clock edge; its Newton solve diverges (the kit's PSP model has no voltage
limiting), and ngspice 45 restarts every smaller step from the NaN iterate.
Fix: chgtol 1e-15 with reltol 1e-4 in every deck that simulates the
converter (signoff/ovelta.toml [spice] and benches/converter.inc). Looser
settings brought the stops back even with chgtol 1e-15 (reltol 1e-3 at
3.4 us at slow; trtol 7 with reltol 1e-4 at 74.3 us), so they stay out.
The setting costs about 1.5 times the CPU of a cycle (see below).

The first suspect was a perfectly balanced first comparison: when no tap is
summed (after reset or a skipped copy) both top nodes sit at exactly the
reset level, and only noise ends such a decision in silicon. The comparator's
inn input device is slightly wider, a built-in offset that the loop shapes
like any comparator offset, so such a decision resolves at once. It was not
the cause of the stops, and it stays for the silicon case.

## Cost of a conversion cycle
The first whole-converter deck took 19.5 s of CPU a conversion cycle (tt),
against the 6 s budget. The time goes into device evaluation (16.3 of 17.9 s
in one run), at about 300 time points for each comparator decision.
Attempts on the first deck, each measured on the same 3 us tt run:
1. reltol 1e-3 instead of 1e-4, with a 1 to 2 ns step limit: 1485 against
   2599 time points a cycle, but a 100-cycle run stopped with 'timestep too
   small'; reltol stays 1e-4 (KLU and device bypass gave nothing).
2. Drivers with a per-plate enable in series with each switch (76 devices
   instead of 124): 32 against 39.5 s for the 3 us run.
3. One buffer stage for the comparator's valid instead of five: fewer time
   points a decision, within the run-to-run spread.
4. 'set xtrtol=7' (trtol back to its default of 7 with XSPICE devices) and
   no rshunt: 1626 against 2599 time points a cycle, but the runs stopped
   (see above), so the decks keep trtol at 1.

With chgtol 1e-15 a cycle costs about 45 s at tt and about 56 s at slow
and fast on this machine (runs cost and function below). A 4.5 us tt deck
with a DC input took 21,086 time points and 199 s with chgtol 1e-15 against
11,698 points and 134 s with 1e-14. About 4,700 points fall in a cycle: some
400 for each of the seven comparator decisions, where the clock rise, the
regeneration, valid, the comparator reset, the logic's code change and the
plates each take 60 to 140 steps of 2 to 5 ps, and about 400 around the
sampling edge and the clock rise. The steps follow the truncation error of
each edge, so a point count falls only with fewer sequential edges a
decision or fewer devices. Attempts on the revised deck (cost decks in a
build folder, tt, same input, the 13.5 us run with a 83 kHz -1 dBFS sine):
5. The FIR's gate logic rebuilt around NAND gates with its new interlocks
   (104 to 100 devices): 605 against 611 s for 13.5 us. The codes agree for
   six conversions and then differ by one or two codes: the top switch now
   closes once the reset is off, about 0.1 ns later, and the loop carries
   the small change in delta into later decisions.
6. Step settings that are not tolerances: tstep 5 ns instead of 1 ns, and
   gear with maxord 4: 20,938 and 20,961 points against 20,961 for the
   4.5 us deck, no gain.
7. VREF's 1 nH replaced by a short (diagnosis only, the bench drive stays):
   19,344 against 21,086 points and no CPU gain (201 against 199 s).
8. Shorter decks where the rows keep a margin: function_tt at 12 cycles a
   level (8 averaged) and function at 16 cycles an end (12 averaged), which
   cut 40 and 27 cycles from CI but not the cost of a cycle.
The figure of the CI run is printed as cpu_s_per_cycle by the staircase run
and recorded in the README; while it is above 6 s the item stays open in
signoff/pending (cpu_per_cycle).

## Copy error far above 3%
The copy bench reads 15.2% at tt, 19.6% at slow and 18.5% at fast. At tt the
static part is 14.7%, settling 0.3% and hold 0.3%: the first-cut
current-reuse OTA has 35 to 39 dB of open-loop gain (the lv NMOS gives an
intrinsic gain of 35 to 40 at 2 um, and at vcm of about 0.49 V there is no
headroom for an NMOS cascode), so 1/(1 + A beta) with beta = 0.108 alone is
10 to 14%. A smaller C_F that pre-compensates the tt loss was worked through
and not built: it lowers beta and so raises the loss, and the 4.4% spread of
the loss over the corners stays, so it cannot bring all three corners within
3%. The fix needs more gain (gain boosting, or split AC-coupled gates with a
cascode); no attempt at it is recorded yet, and the row stands in
signoff/pending with its best figure.

## Switch orders left to races between logic outputs
Two ordered pairs of the first cut were races between logic outputs: at the
end of conversion the OTA reset had to be fully open before the top switch
started to close (0.49 ns apart at slow, 0.20 ns at fast), and at the
sampling edge every sum gate had to be off before the sampler opened (0.29
and 0.15 ns). Both commands came from one register or from two comparator
events a reset time apart, and the FIR's reset path is two gates longer than
its top-switch path, so routing could reverse either order.
First attempt: the top-switch gate as tsg = ts and (rst or reset-off), which
closes the switch at once when no copy follows (rst stays high). The order
bench (tt) read -1.2 ns when ts came 1 ns before rst fell: while rst is still
high the cell cannot tell a skipped copy from an early ts.
Fix: the logic leaves ts low through a copy, and the FIR cell closes the top
switch from its own reset-off level (tsg = ts or reset-off); ts closes it
only at the clock rise and after a skipped copy, whose reset stays closed.
The FIR cell returns son, high while any sum n gate is high, and the
sampler's first gate is a NOR of trk and son, so the sampling gates open
only once every sum switch is fully open. The order bench reads smallest
margins of 0.122 ns at slow, 0.068 ns at tt and 0.04 ns at fast with the
sampler commanded 1 ns before the sums (runs order at each corner).
