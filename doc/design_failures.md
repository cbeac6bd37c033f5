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
Later, with chgtol 1e-15, the rails came back (attempt 11 under 'Cost of a
conversion cycle'): one enable a rail saves 20 devices. While tracking the
VSS rail sits at the input through the closed NMOS switches and the VREF
rail floats between off PMOS devices, as each plate's own node between
enable and switch did before. The runs that show it are named in that
attempt and in the README.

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
Where the stops came from (30 us dc deck at slow, mismatch sample 1, gear,
reltol 1e-4, default chgtol: 'timestep too small' at 9.316 us, as before;
`save all` from 50 ns before): the sarclk's ramp falls in 1.3 to 2 ns
steps, its sense inverter's output ready (about 3 fF) grows from 8 to
410 mV over those steps, and the next step spans ready's edge, the NAND3,
the comparator clock and the regeneration at once. Second fix: ready is no
longer an inverter's output but the sense PMOS's current integrated on a
30 fF MIM unit (ovelta_sarclk), a node whose charge the truncation test
sees and which rises over several steps. The same deck then ran through
30 us at slow on both samples with the default chgtol (gear, reltol 1e-4)
and with reltol 1e-3 at chgtol 1e-15, both stopping settings before, with
the same codes (mean 23.52 and 23.56). With trap in place of gear, whole runs
stopped again at the default chgtol and at reltol 1e-3, the same way, and
gear stopped 104-cycle dc runs at tt with chgtol 1e-14 or with reltol
1e-3; the code-count decks take gear at reltol 1e-3 and chgtol 1e-15 with
the step limited to 1 ns (attempts 15 to 27 under 'Cost of a conversion
cycle').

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

Attempts on the tree of commit a92d6a3, each measured on one 4.5 us tt
deck (function_tt with its stop time cut to 4.5 us: reset, then two
conversions of the -0.85 V level) by its Newton iterations, which unlike
the CPU seconds do not move with the machine's load; the whole deck of
that tree took 90,817 iterations (21,576 accepted and 7,992 rejected time
points, 358 PSP devices), and each variant below gave the same two codes:
9. Six comparator firings a cycle instead of seven. The seventh decision is
   not used; it only times the residue unit's settling before the copy
   starts. Ending the conversion at the sixth rise gave 82,032 iterations
   (-9.7%). Reverted: the copy then starts while the residue unit and the
   bit-1 plates settle, and the tap check reads each residue on the top
   nodes between that settling and the copy (benches/taps.tcl), which would
   then need a delay of its own before the copy.
10. The comparator's two clock-buffer stages removed, the sarclk's output
   stage (0.45/0.6 um instead of 0.3/0.45 um) driving the tail and
   precharge gates directly: 77,395 iterations with attempt 9 (5.7% fewer
   than attempt 9 alone), codes unchanged. Over 40 mismatch samples at tt
   (`signoff sim signoff/ovelta.toml comp --corner tt --samples 40`) the
   comparator offset first read 4.26 mV sigma and 12.4 mV worst against
   3.70 and 9.54 mV with the buffers. But four devices fewer at the head of
   the cell shift every later mismatch draw: with the old buffers moved to
   the end of the cell, so that the draws line up, the buffered comparator
   read 4.29 mV sigma and 12.5 mV worst on the same samples, and a three
   times wider NAND stack in the sarclk (a sharper clock edge) read 4.26 mV.
   So the buffers bought no offset; kept (see 'Comparator offset near
   4 mV, not 2.6 mV' for what those samples showed).
11. One enable a rail instead of one a plate in the drivers (ovelta_drv:
   one PMOS and one NMOS enable a side feed the switches through two rails,
   each enable as wide as the switches it serves; 56 devices instead of 76,
   338 PSP devices in the deck): 90,096 iterations (-0.8%), so with 5.6%
   fewer devices about 6% fewer device evaluations. Kept. The copy bench
   reads 2.20% at tt and 2.06% at slow with it (2.22 and 2.07% before).
   An earlier variant with shared rails had stopped the transient (see
   'Shared driver rails stopped the transient'); that run was made before
   chgtol 1e-15.
With attempts 10 and 11 and the larger comparator pair and latch
('Comparator offset near 4 mV, not 2.6 mV') the same deck took 85,591
iterations on 334 PSP devices, 12% fewer device evaluations than the 90,817
iterations on 358 devices of the tree of commit a92d6a3, with the same two
codes.
A run of `.ci/run` on a clean clone of commit 31fefa3 (attempts 10 and 11
and the larger comparator), with only the dc bench's limit raised to 200
minutes, read 63.8 s a cycle at tt (cpu_s_per_cycle) and took 147 minutes
of wall time and 1,023 minutes of CPU on this machine; its dc decks took
110 to 121 minutes each, beyond the 110-minute bench limit and, with the
rest, beyond CI's 120 minutes.
So the decisions that are not used for a bit (the first times the sum, the
seventh the residue unit) were where points could still be saved, but not
without a delay element of its own before the copy (attempt 13 below); a
cycle of that deck (attempts before 9) takes about 5,200 accepted
time points at tt, 460 to 600 of them in the 10 to 20 ns around each
comparator firing.

The CI run of 2026-12-22 on the tree with the trimmed C_F (commit 5480883)
read 81.1 s a cycle at tt (cpu_s_per_cycle), and its dc decks (108 cycles)
reached the bench limit of 110 minutes at every corner and were stopped,
so the rows dc_mean have no figure from that run. The same 8 us staircase
deck (function_tt with its stop time cut to 8 us, in worktrees of three
commits, run side by side at tt while that CI ran) took 663 s of
transient CPU on c73ed7d, whose circuits are those of the CI that read
38.4 s a cycle, 724 s on 78b6a95 (write caps charged through the
conversion, FIR reset latch) and 768 s on 5480883 (C_F trimmed, C1 and C2
scaled): the two circuit changes add about 9% and 6%, and the rest, a
factor of about 2.1 on unchanged circuits, comes with the machine of this
CI and its load (these three decks ran beside the CI's eight; the CI's own
function_tt, with eight decks on eight cores, read the same 81 s).
So a CI of 120 minutes already depends on the machine, as the 6 s budget
foresaw for a 2-core one.

Attempts on the tree of commit c29d2db, each measured on the same 4.5 us
tt deck by its Newton iterations times its PSP devices (device
evaluations); that tree's deck took 85,404 iterations on 334 devices:
12. Leaner bench and drivers: the bench's kit inverters on the clock and
   reset (they fed only the logic's input bridge) and on the six output pins
   (bridge outputs, which a load does not change), the drivers' inverter on
   each plate (the logic's output cells drive the switch gates with
   active-low commands) and the sarclk's buffer pair on en: 82,299
   iterations on 290 devices, 16% fewer device evaluations, codes
   unchanged. It let the plates move at the clock rise, see 'Plates moved
   while the write switches opened'.
13. Six comparator firings (attempt 9 again): the FIR cell's reset-off
   level rsti now rises slowly (0.15/2 um PMOS into 29 fF), so the top
   switch stays open about 11 ns after the decision of bit 1 while the last
   plates settle, and the tap check reads each residue as the top switch's
   p gate starts to fall instead of at a seventh clock: 75,739 iterations
   (8.0% fewer), codes unchanged, 4,452 against 4,987 accepted points in a
   steady cycle.
14. The sarclk takes validb from the comparator's completion gate instead
   of inverting valid, two sequential edges fewer in every firing: 72,589
   against 76,324 iterations, 286 against 288 devices (5.6% fewer
   evaluations), codes unchanged.
Together, with the FIR's dead rstb inverter removed, these take 27% of the
device evaluations out of the deck. Tolerances stay as they were; a
variant with method=trap (not kept, the kit notes' safe setting is gear)
gave 22% fewer iterations on the tree of commit c29d2db, and itl4=40 and a
5 ns step limit gave 0% and 2.4%.
A run of `.ci/run` on a clean clone of commit e4f89ab (attempts 12 to 14,
CI's own limits) read 56.6 s a cycle at tt and took 110 minutes of wall
time and 781 minutes of CPU on this machine, its dc decks 5,084 to 5,552 s
each: within CI's 120 minutes, still nine times the 6 s budget. The first
comparator firing, which only times the sum, is the one left that a delay
element could replace; it takes about 750 of some 4,450 points a cycle, but
a delay there needs its own handshake with the logic.

Attempts on the tree of commit 14a5ec9, on the same 4.5 us tt deck
(72,990 iterations on 286 PSP devices, 20.88 million device evaluations,
17,634 accepted and 6,231 rejected points, codes 2, 2, 2); the precise
setting is gear, reltol 1e-4, chgtol 1e-15:

| # | change | iterations x devices | evaluations | codes | whole runs |
|---|---|---|---|---|---|
| 15 | method trap, precise tolerances | 56,519 x 286 | 0.774 | same | 30 us dc decks at slow and fast, both samples, ran through |
| 16 | sarclk: ready integrated on a 30 fF MIM unit (see 'Transient stops'), precise setting | 73,160 x 285 | 0.999 | same | 30 us dc at slow, both samples, ran through with gear at the default chgtol, and at reltol 1e-3 with chgtol 1e-15 |
| 17 | 16 with trap and the default chgtol (1e-14) | 37,275 x 285 | 0.509 | same | |
| 18 | 17 with reltol 1e-3 | NaN stop at 1.309 us | | | not kept |
| 19 | FIR sum handshake sdone (a starved delay in the FIR cell, five firings a cycle), precise setting | 69,257 x 291 | 0.965 | same | |
| 19 | the same with the setting of 17 | 35,980 x 291 | 0.502 | same | 104-cycle dc: fast sample 1 stopped at 16.297 us, slow sample 2 at 15.329 us; not kept |
| 20 | 19 with 17's setting, abstol 1e-10 and vntol 1e-5 | 34,119 x 291 | 0.476 | same | 104-cycle dc at slow and fast, both samples: all four stopped (slow 32.360 and 23.355 us, fast 38.324 and 11.308 us); not kept |
| 21 | 19 with trap, chgtol 1e-15, precise reltol; with abstol 1e-10 and vntol 1e-5 | 53,636 and 50,429 x 291 | 0.748, 0.703 | same | not run whole |
| 22 | 19 with gear, chgtol 1e-14, reltol 1e-4, abstol 1e-10, vntol 1e-5 | 41,372 x 291 | 0.577 | same | 104-cycle dc at slow and fast, both samples, ran through: err_pct 0 and 0.094% at slow, 0.063 and 0.125% at fast; at tt, sample 2, in the CI run of commit 96c0315: 'timestep too small' at 21.325 us, 75 ns after a sampling edge; the run was stopped there; not kept |
| 23 | 19 with trap, chgtol 1e-15, reltol 1e-3, abstol 1e-10, vntol 1e-5 | 28,984 x 291 | 0.404 | same | 104-cycle dc at slow and fast, both samples: all four stopped (slow 39.306 and 38.304 us, fast 4.283 and 17.323 us); not kept |
| 24 | 19 with gear, chgtol 1e-15, reltol 1e-3, abstol 1e-10, vntol 1e-5 | 35,206 x 291 | 0.491 | same | 104-cycle dc at tt, sample 1, in the CI run of commit c6cca3b: 'timestep too small' at 18.366 us, 116 ns after a sampling edge; the run was stopped there; not kept |
| 25 | 24 with the step limited to 1 ns (tran tmax) | 38,641 x 291 | 0.539 | same | 104-cycle dc at tt, slow and fast, both samples, ran through: err_pct 0 and 0.094% at tt and at slow, 0.063 and 0.094% at fast (screen runs, 2026-12-24); every converter deck at every corner and on both samples ran through in the CI run of commit 3d35c8a |
| 26 | 23 with the step limited to 1 ns (trap, reltol 1e-3) | 32,221 x 291 | 0.449 | same | 104-cycle dc at every corner, both samples: tt sample 2 stopped at 13.289 us and fast sample 2 at 10.296 us; the other four were stopped there; not kept |
| 27 | 24 with the step limited to 1.5 ns | 36,427 x 291 | 0.508 | same | not run whole |

The stops of attempts 18 to 24 fall 58 to 116 ns after a sampling edge,
where they fell before attempt 16 (those of attempt 26, 39 and 46 ns after
one, at the first firing); in attempt 20 (`save all` before one
stop) the steps along the sarclk's ready node, rising
at about 90 mV/ns, grow to 1.6 to 2 ns until one spans the NAND3, the
comparator clock and the regeneration, and that Newton solve runs into
NaN. Where trap stopped at chgtol 1e-14 (attempt 20), gear at the same
tolerances (attempt 22) ran through at slow and fast but stopped at tt, as
gear at reltol 1e-3 did (attempt 24); why the steps grow longer there was
not traced further. A 5 ns step limit in place of attempt 20's abstol and vntol gave 34,160
iterations with fewer accepted points (6,991 against 8,104), longer steps
along the slow ramps that the stops came from, and a 1 ns limit on
attempt 20 gave 37,511 (0.523); neither was kept. Attempt 19 takes the
first comparator firing, which only timed the sum, out of each cycle
(4,129 against 4,452 accepted points a steady cycle at the precise
setting); the order bench prints the sdone margins at every corner.
The steps that end in a stop are those that grow to the 2 ns limit along
the ready ramp, so attempt 25 limits them to 1 ns; with gear that took
every whole dc run through, with trap it did not (attempt 26).
Kept: attempts 16, 19 and 25. The code-count decks (benches/converter.inc:
dc, function, function_tt, power, timing) take gear, reltol 1e-3, chgtol
1e-15, abstol 1e-10 and vntol 1e-5 with the step limited to 1 ns in their
tran lines; the tap check restates the precise setting after including the
file, and the copy and the block benches keep it.
Side by side on this machine, the 4.5 us tt deck of the tree of commit
3d35c8a (attempts 16, 19 and 25) took 49.8 s of transient analysis
against 97.3 s on the tree of commit 14a5ec9 (0.511 of the CPU) and
38,641 against 72,990 iterations (0.539 of the device evaluations), with
the same codes. The CI run of commit 3d35c8a read 12.1 s a cycle at tt
(2.68 million device evaluations) and took 32 minutes and 208 minutes of
CPU, its dc decks 1,241 to 1,280 s each (2,557 to 2,735 s in the run of
commit 923b90a). Short of half and of the 6 s budget, the cost stays in
signoff/pending (cpu_per_cycle).
The whole 61.5 us staircase on the tree of commit 3d35c8a at the precise
setting (run outside CI) took 1,025,557 iterations against the CI's
566,810 (0.553). The codes of the two agree for ten conversions; at the
eleventh they read 1 and 2, and the loop carries the different residue
into later decisions (as in attempt 5), so the level means move by one
code in eight at three of the five levels: function_tt reads 0.234% at the
precise setting and 0.469% at the kept one (limit 1%).

## Copy error far above 3%
The first cut's copy read 15.2% at tt, 19.6% at slow and 18.5% at fast: its
current-reuse OTA had 35 to 39 dB of open-loop gain, so 1/(1 + A beta) with
beta = 0.108 alone was 10 to 14%. A smaller C_F that pre-compensates the tt
loss was set aside at first: it lowers beta and so raises the loss, and with
the first cut the spread over the corners stayed 4.4%. Attempt 11 built it
once the spread was within +-2.4%.
Attempts, each with the copy bench's worst error (tt / slow / fast):
1. The second-cut OTA, a telescopic current-reuse stack with split
   AC-coupled gates and flying level shifts for the unity reset (the
   candidates are compared in doc/design_review.rst): 4.8 / 13.2 / 4.6%,
   with 54 to 58 dB of loaded gain. At slow the settling part is 10.5%
   (tau about 200 ns), at fast and at ff 85 C 1.08 V the static part is
   4.4%.
2. The tail at 42 instead of 36 times its reference: 21.5% at slow, worse
   (the tail went deeper into triode).
3. A 2 um NMOS input instead of 1 um: 4.6% static at ff 85 C 1.08 V, no
   better, and 15.7% settling at slow, worse.
4. NMOS cascodes of 8/2 and 8/3 um instead of 8/4 um: 4.78 / 13.25 /
   4.60%, the same copy, but the reset phase margin at fast is restored.
What is left: at slow the OTA has about 46 uS at the virtual ground
against 90 uS, because the constant-gm bias gives 177 nA at slow against
242 nA at tt and the coupling capacitors keep 0.8 to 0.87 of the gm; 90 uS
takes about 7 uA at tt against the 4.5 uA budget. At 85 C the NMOS input's
gm/gds of 15 holds the gain near 54 dB. The row stands in signoff/pending
with its best figure until a bias that holds its current at slow, or more
OTA current with a smaller reference share, is tried.
Further attempts, each run with `signoff sim signoff/ovelta.toml BENCH
--corner C` on a copy of the tree with the changed cell (worst error of the
copy bench, tap check as tap_err_pct; ota_loop at each corner):
5. Bias levels for more headroom and a higher output level: the PMOS gate
   and cascode diodes longer (D_P 0.3/4, D_PC 0.15/12 um) and the NMOS
   replica wider (D_N 1.5/1 instead of 0.56/1 um; the narrow replica sat
   46 mV above the 10 um input at about the same current density, so the outputs
   rested 46 mV below vcm and the NMOS cascode had 0.12 V left at -0.17 V
   at fast). Copy 4.49% at tt, 3.24% at fast (static 4.22 -> 2.75%), but
   17.39% at slow (static 5.75%: the outputs rose 39 mV there and the PMOS
   side ran short); tap check 4.60% at tt. With D_PC 0.15/10 and D_N 1/1 um
   (and the flying capacitors of attempt 6): copy 3.58% at fast, 15.91% at
   slow; tap check 6.13% at tt, 10.90% at slow. The PMOS cascode keeps only
   0.21 to 0.26 V at ff 85 C 1.08 V in these variants (0.33 V before).
   Reverted: the worst corner got worse.
6. Flying capacitors 1.5 times larger (10 x 10 um): the first copies after
   reset settle sooner (below), copy 4.77% at tt and 13.85% at slow, tap
   check 8.12% at tt, 4.25% at fast, 14.08% at slow. With attempt 5's bias
   as well: tap check met at tt (3.65%) and fast (1.60%), 11.56% at slow
   with its later sums rising to 11%; copy 19.62% at slow. Three times
   larger (14.2 x 14.2 um): tap check 6.03% at tt, but ota_loop finds no
   reset-loop crossing, since it breaks the loop at the virtual ground only
   (row 28 of doc/design_review.rst). Reverted.
7. A 2 um tail and reference diode (18/2 and 0.5/2 um) against drain-voltage
   dependence: 4.36 uA at tt, the copy loop's crossing at slow only 0.92 MHz
   against 0.88, and the CMFB loop no longer crosses unity in ota_loop (its
   gate capacitance doubled). A 21/2 um tail found no operating point at tt.
   Reverted.
8. Write caps charged to the OTA output during the conversion, first as
   an experiment with bench switches in the copy deck (cycles 9 to 16): the
   worst copy gain went from 0.868 to 0.909 at slow, from 0.952 to 0.964 at
   tt and from 0.955 to 0.957 at fast (its static part stays), and the gain
   no longer depended on the copy before (at slow the -0.25 LSB copy after
   a -0.69 LSB one read 1.045 before, 0.928 with the precharge; at tt 0.998
   in the copy bench and 0.966). Cause: when the write switches closed at
   the end of conversion, C1 and C2a still held the last delta in the copy
   bench, or the top-node level that the sum left in the converter, so the
   OTA first had to undo that charge, and what it left of it depended on the
   signal before. Built: the logic closes the write switches at the first
   comparator rise, once the FIR cell sees every sum switch open, and opens
   them at the clock rise; the FIR's reset gate closes only once every write
   switch is open and then holds itself closed while the caps charge (an
   OAI21 with its own output fed back). Copy 3.60% at tt, 9.15% at slow,
   4.18% at fast (copy at each corner); switch_order gains the pair sum off
   to write on (0.204, 0.366, 0.116 ns) and keeps every margin positive.
9. The tail branch of the OTA's bias 116 instead of 100 nA (D_T's mirror
   0.58/2 um), which puts the cell at 4.41 uA at tt, the budget's edge: the
   copy loop crosses at 1.42 MHz at tt and 1.01 MHz at slow (1.27 and 0.88
   before). Copy 3.13% at tt (static 2.07, settling 1.04%), 6.89% at slow
   (2.31 and 4.51%), 4.52% at fast (static 4.75%). Kept.
10. With 8 and 9, a higher output level for the static part at fast: the
   NMOS replica 0.8/1 um gave 3.95% at fast and 7.64% at slow; 1.5/1 um
   with 16/1 um PMOS cascodes gave 3.05% at fast and 10.57% at slow (static
   5.35%); a shorter NMOS cascode diode (0.15/4 um) 4.31% at fast. Every
   higher output level moved the static error from fast to slow. Reverted.
11. With 9, C_F drawn 4.8% small (3.81 units, the fourth unit 4.4 x 3.555
   um), the pre-compensation that round three of the design review allows:
   the copy gains of attempt 9 lay between 0.931 and 0.977 over the three
   corners, so a gain of about 1.05 on C_dac/C_F centres them on 8. The
   copy alone (copy at each corner, C1 and C2 unchanged) read 1.95% at tt,
   2.79% at slow and 2.38% at fast, but the taps rose with it: the taps run
   read 7.72% at tt, 1.88% at slow and 8.75% at fast, its sums 5 to 9% above
   c1 r[n-1] - c2 r[n-2]. A least-squares fit of the steps of conversions 3
   to 9 gave c1 at 1.049 and 1.052 times its design value at tt and fast
   and c2 at 1.082 and 1.089 (at slow the alternating residues leave the
   two taps nearly collinear; its copy part is about 3.7% below tt's). So
   the copy bench's 8 r, which no top-node parasitic moves, is what the
   earlier note on this row meant by taps about 5% high at tt: the
   schematic's top node carries more than the 0.8-unit estimate, which
   raises the delta per top-node residue. C1 and C2 were then scaled to
   centre the taps between the corners: C1 11.85 units (11 and one of 4.4
   x 3.745 um), C2a and C2b 5.75 units (5 and one of 4.4 x 3.285 um), with
   the units of taps.tcl's split changed to match. Copy 2.22% at tt
   (static 3.08, settling 1.01%), 2.07% at slow (3.22 and 4.54%), 2.50% at
   fast (2.04 and 0.50%); copy gains 1.01 to 1.02 at tt, 0.97 to 0.99 at
   slow, 1.00 to 1.02 at fast; tap check 2.32% at tt, 2.02% at slow, 2.83%
   at fast; ota_loop at tt, slow and fast: pm 90.4, 93.2 and 90.2 deg,
   cm_pm 121.9, 119.0 and 124.9 deg, reset_pm (now the whole loop, see
   "Reset loop margin read at the virtual ground only") 61.6, 77.8 and 58.3
   deg, i_ota 4.41 uA at tt. Kept: the row is met at every corner.
What stays: the static part still moves with the corner (the settled gain
is 3.1% above 8 at tt and slow and 2.0% at fast, with the trim), so the
copy's margin rests on the settling at slow, which is 4.5% of the 448 ns
window; the taps are set on the schematic's top node and are re-tuned from
the extracted C_p once the core is drawn.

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
## Current-reuse stage cannot swing below its reset level at ff 85 C 1.08 V
Study `benches/study/cr_half.sp` (DC half circuit, both gates on the virtual
ground). With the gates on the output's reset level, V_s = V_GS,n: 0.33 V at
slow and 0.20 V at ff 85 C 1.08 V for the first-cut sizes, 0.23 and 0.10 V
for longer weak-inversion devices (N 20/4, P 40/2 um). The output cannot go
0.2 V below V_s: at -0.2 V the incremental gain is 5 dB (slow) or the level
is unreachable (ff108), so the static error there is 64% to 575%. Correlated
level shifting keeps that swing in its estimation phase, and a second
current-reuse stage keeps it at its own output.
Fix: telescopic stack with split AC-coupled gates (V_s = vcm); see the
residue OTA candidates in doc/design_review.rst.

## Split AC-coupled gates: the offset storage
Gates biased from bias levels in reset leave the OTA offset in the copy
(row 26 of doc/design_review.rst). Fix: the unity reset is closed through the coupling
capacitors themselves, with flying level shifts (charged to vcm - vbn and
vcm - vbp during the copy, across out and each gate in reset), so vg settles
where the side's currents balance and the copy returns to it.
First version parked the PMOS gate on vbp and closed the loop through the
NMOS gate only: the reset loop had half the gm, tau about 100 ns with the
top node, and the top node was still 1.05 mV (differential) away from its
final level at the sampling edge and 0.12 mV when the copy started; that
0.93 mV times 9.2 gave a 7% static error in the long copy (copy at slow, static
7.6%). Fix: the PMOS gate gets its own flying shift, sharing
the output-side plate; tau about 35 ns, 0.1 mV left at the sampling edge
(static 2.4% at slow).

## Bias levels from strong-inversion diodes
First guess of the cascode and gate bias diodes (D_P 0.3/2, D_PC 0.15/3,
D_NC 0.15/4 um) put the tail and the PMOS input in triode at slow (tail
V_SD 0.03 V, input 0.07 V: copy 10.7% at slow and 17.6% at ff 85 C 1.08 V). The
diodes were sized with `benches/study/bias_half.sp` (D_P 0.3/2.5, D_PC
0.15/8, D_NC 0.15/6 um). Strong-inversion diodes track the corners the
wrong way for a weak-inversion stack (their drop grows at ff 85 C while the
stack's saturation voltages fall), so the sizes are a compromise: tail
0.075/0.125 V, PMOS input 0.135/0.2 V, NMOS input 0.13/0.13 V at slow /
ff108. A weak-inversion replica with a triode PMOS as the drop tracked worse
(the drop follows ibn, which is 2.4 times larger at ff108 than at slow).

## SC CMFB left the ota_loop operating point undefined
With the gates AC-coupled, no storage node of the OTA has a DC path, and the
first-cut SC CMFB's node floats in both states; ngspice found no operating
point ('gmin stepping failed', NaN). Fix: a reset-type CMFB (the tail gate
on pb while rst is high, the sensing capacitors holding the output common
mode in the copy; it saves 14 switches and two capacitors), and in the
bench huge inductors give each storage node the DC level that the switching
leaves (flying shifts at vcm - vbn and vcm - vbp; in copy the gates at out
minus those shifts, vg at out, the CMFB node at pb). Tying the copy
instance's outputs to the track instance's outputs made the solve fail
(two drivers); a wrong VCVS sign gave a railed second solution (outputs at
0.04 V). 1e9 H ties loaded the loop at 100 Hz (a_db read 38.8 dB); 1e12 H
and a_db read at 1 kHz give 59.5 dB at slow.

## ota_loop operating point after the FIR's slow reset-off level
With the FIR's reset-off level rsti driven by a weak 0.15/2 um pull-up
(attempt 13 under 'Cost of a conversion cycle'), the ota_loop bench found
no operating point at tt (NaN from the first gmin step, in the copy
instance) and at fast settled the conversion instance's reset latch open
(rstx at 0 V, the top switch on, the virtual grounds at 0.79 V), so its
loop gain never crossed 0 dB and the reset rows had no figure. The run of
`.ci/run` on commit bc99794 showed it and was stopped. Fix, in the bench: a
nodeset puts rsti at the level its reset gate sets in each instance, and a
1e12 H tie to vdda gives the conversion instance's latch the closed state
that the switching leaves (DC only, as the other ties). The three corners
then read the figures of the tree before the change (90.4, 93.2 and 90.2
deg; 121.9, 119.0 and 124.9; 61.6, 77.8 and 58.3).

## ota_loop operating point at ss with bcs passives
In `make crossings` on commit 667ec0d, ota_loop at ss_bcs found no
operating point: NaN from the first step of dynamic gmin stepping, then
true gmin, source stepping and the transient operating point failed, trouble
at ibn_copy, and every ac run after it failed the same way. The bias there
runs at ibn 0.305 V, pg 0.668 V and vcm 0.542 V, outside the nodesets'
0.24, 0.85 and 0.49 V; with the deck's op alone (run folder copied,
ngspice on it) removing any one of the three nodeset groups (the outputs
and the conversion latch's chain, rsti, the biases) solved it, and removing
all of them solved the same operating point at tt, slow, fast and the four
crossings (ibn_copy, outp_copy, rstx and rsti equal to four digits with and
without the nodesets wherever both solved).
Fix: no nodesets in ota_loop; the DC ties (1e12 H) give each charge-storing
node and the conversion instance's reset latch its level. ota_loop then
reads 90.4, 93.2 and 90.2 deg, 121.9, 119.0 and 124.9 deg and 61.6, 77.8
and 58.3 deg at tt, slow and fast, the figures of the CI run of e4f89ab,
and `make crossings` on commit 3e74663 completed all 20 runs
(doc/crossings.md).

## ota_loop operating point after the FIR's sdone gates
Once the FIR cell had its sum handshake (the starved sdib delay and the
sdone NOR, commit 572c442), ota_loop at tt found no operating point: NaN
in the plain Newton solve from zero, then dynamic and true gmin stepping,
source stepping and the transient operating point failed, and most ac
runs after it failed the same way (CI runs of commits c6cca3b and 6063c9c,
stopped). Slow and fast solved. Removing either half of the handshake, or
the delay NMOS at 2 um instead of 10 um, let the same deck solve, so the
circuit's operating point is not in doubt; the plain solve's first steps
are. Fix, in the bench: `.options noopiter`, so the solve starts with
gmin stepping. ota_loop then reads 90.40, 93.28 and 90.10 deg, 122.05,
119.16 and 125.05 deg and 60.82, 77.84 and 57.40 deg at tt, slow and fast,
the tt figures equal to four digits to those of the tree of commit 14a5ec9
(`signoff sim signoff/ovelta.toml ota_loop`).
It solved at the four crossings too (`signoff sim
crossings/ovelta_crossings.toml ota_loop` on commit 3d35c8a, ss_cold,
ff_hot_low, ss_bcs and ff_wcs): pm 93.3, 90.7, 95.4 and 90.2 deg, reset
77.8, 60.2, 84.6 and 58.2 deg, within 1 deg of doc/crossings.md.

## Gain at ff 85 C 1.08 V
The loaded gain at ff 85 C 1.08 V is 53.6 dB (ota_loop): the
NMOS input has gm/gds = 15 and its cascode 33 at 85 C, so the NMOS side sets
R_out (11.6 MOhm against 134 MOhm above). The long copy there leaves 4.4%
static. A 2 um NMOS input (instead of 1 um) did not lower it
(4.6%) and cost gm at slow (settling 10.9 -> 15.7%), so it was
reverted. The FIR's reset switch leakage was ruled out (1 um long reset
switches gave the same 53.6 dB).

## Settling at slow: gm against the 4.5 uA budget
The copy loop crosses at 0.77 MHz at slow (ota_loop): tau about
200 ns against 85 ns needed for 0.5% in the bench's 450 ns copy window. Causes:
ibn is 177 nA at slow against 242 at tt (constant-gm bias, wcs resistors), the
tail at slow carries 0.6 of its tt current, and the coupling capacitors keep
0.8 to 0.87 of the gm (gate capacitance 22 to 30 fF against 181 fF). At
slow one side carries 0.93 uA and gives 57 uS before the coupling, 46 uS at
the virtual ground, half the 90 uS needed. Doubling it needs about 7 uA at
tt. Attempt: tail from 36 to 42 times its reference (3.9 -> about 4.4 uA
at tt).
Result: worse, not better. With the tail 42 times its reference the copy at
slow read 21.5% (settling 17.9%) against 13.4% at 36 times: the tail sat deeper in triode at slow (its V_SD was 0.075 V in
the transient), so the extra width did not bring current and weakened the
CMFB. Reverted to 36 times.

## Reset phase margin at fast, top node detached
ota_loop at fast gave ota_reset_pm 37.7 deg (slow 60.1,
tt 58.8, ff108 52.3): with both gates in the reset loop it crosses at
46 MHz with the top node detached, close to the pole of the NMOS cascode's
source node (8/4 um cascode, about 100 fF of gate). A smaller PMOS input
(12/0.5 um) did not help (35.3 deg); an 8/2 um NMOS cascode gave 70.8 deg at
fast for 0.9 dB less gain (54.4 against 55.3 dB), and with it the copy read
4.78% at tt, 13.25% at slow, 4.60% at fast and 5.26% at ff 85 C 1.08 V, but
the ota_loop operating point failed at slow (gmin and source stepping, also
with nodesets on every output).
Fix: an 8/3 um cascode, which gives 53.3 deg at fast and 73.2 deg at slow
(ota_loop), and an operating point at every corner.

## Copy error on mismatch seeds is sign-dependent
copy at tt with three mismatch seeds, second-cut OTA: 5.37%, 10.2% and
5.17%; seed 2 copied +0.25 LSB with gain 0.90 and -0.25 LSB with 0.98, an
offset-like error. The bench takes 8 r as the wanted delta, so a residue
offset from CDAC mismatch at code 16 (the code the bench converts) counts
as copy error, and an OTA offset left after the reset (switch injection
mismatch on the coupling and flying capacitors) looks the same.
With C_F drawn 4.8% small and C1, C2 scaled (`signoff sim
signoff/ovelta.toml copy --corner tt --samples 3`): 5.63%, 3.28% and 3.67%
on samples 1 to 3 (2.22% nominal). To split it, the same run was made on a
copy of the deck that also wrote the top nodes, and each held delta was
compared with the residue read on the top nodes just before the copy
(conversion at 299 ns less the tracking level): the nominal run holds
8.605 times the top-node residue within 0.38% over all twelve copies; on
the samples the top-node residue itself is offset by -0.27, +0.30 and
-0.23 mV (CDAC mismatch at code 16, which is not the copy's), and a fit
held = G r_top + D gives G within 0.3, 0.5 and 1.1% of the nominal 8.59
and D = 2.1, 0.6 and 1.0 mV, so against 8.605 r_top the copies err by at
most 1.78, 0.85 and 1.61% beyond the nominal run. D is the offset the reset
leaves (2.1 mV at the output is 0.23 mV at the virtual ground, 9.2 times
smaller), within 1 mV of the write caps' differential level before the
copy. Not yet mended: the locked row copy_error runs nominal devices, and
the architecture asks for 3% on every seed, which the nominal 2.2% plus
these parts exceeds on samples 1 and 3; listed in `signoff/pending`
(copy_mismatch).

On the tree of commit 3e74663 (`signoff sim signoff/ovelta.toml copy
--corner tt --samples 3`) the same bench reads 2.22, 3.39 and 3.60% on
samples 1 to 3 and 2.13% nominal (the draws moved with the cells' device
count since the run above). Split by copies of the run folders' decks
that also read the top nodes (residue: the top nodes 299 ns into the
conversion less their level 1 ns before the sampling edge): the copy gain
G is 1.018 to 1.019 of 8 r on every sample, as nominal; the offset of the
held deltas, (h+ + h-)/2, is 0.15, -0.37, +1.69 and -2.03 mV nominal and
on samples 1 to 3. On sample 2 the residue itself is offset by -0.09 mV
(0.78 mV at the output, the CDAC at code 16) and the OTA side adds
0.92 mV; on sample 3 the residue offset is 0.002 mV and the whole -2.0 mV
comes from the OTA side, 1.6% of a quarter-LSB delta, which with the
1.9% gain excess of the C_F trim puts the worst copy at 3.6%. Each attempt
below changed one set of sizes (the device count kept, so each draw falls
on the same device as before) and ran the three samples:
1. The FIR's reset switches (vg to out) at half width, 0.5/1 um: 2.22,
   3.39 and 3.62%, offsets unchanged. Their injection is not the cause.
2. The OTA's gate-side flying switches (XFB, XFE, XFEP) at 0.15 um, half
   the charge: 3.19, 4.29 and 3.30%, offsets -1.56, +2.80 and -1.62 mV.
   They take part, but smaller devices draw larger threshold mismatch,
   and the sum did not fall.
3. The flying level-shift capacitors at twice the area: 2.23, 3.48 and
   3.46%, offsets -0.38, +1.81 and -1.85 mV; not the cause.
4. The coupling capacitors at twice the area (the gates' node capacitance
   doubles, so injection there halves): offsets -0.32, +1.63 and
   -1.46 mV, a quarter at most; the larger input load raised the copy
   gain to 1.023 to 1.027, so the nominal copy read 3.02% and the samples
   2.99, 4.30 and 3.99% without a new C_F trim.
None was kept. The offset the reset leaves is not located: it is not the
FIR's reset switch, the flying capacitors' size or the gate node's
capacitance, and the gate-side switches move it at random. The best
figure is attempt 3's 3.48% on its worst sample, 0.12% below the present
sizes' 3.60% with offsets within 0.2 mV of theirs, for four capacitors of
twice the area; the present sizes stay.

## Plates moved while the write switches opened
With the drivers' per-plate inverters gone (attempt 12 under 'Cost of a
conversion cycle'), the logic's plate commands reached the switch gates one
gate earlier than before. The logic cleared them at the clock rise, where
the drivers' rail enables go off and the write switches open, so the plates
that held VREF started towards VSS before the enables were off, and the
kick through the closed top switch moved the held delta on C1 by 0.4 to
1.0 mV (taps deck at tt, 20 ns before against 20 ns after each clock rise),
about 1% of each delta, where the inverters had left 0.02 to 0.19 mV. The
tap check at tt rose from 2.56 to 3.80%. Fix: the logic clears the plate
commands only at reset and loads the first trial at the first comparator
rise, so they hold through the clock-high half, where the drivers are off
and the sampler owns the plates, and no plate moves at the clock rise.
The tap check at tt then read 2.39% with seven firings.

## Comparator offset near 4 mV, not 2.6 mV
The rows comp_offset_sigma and comp_offset read 2.64 mV sigma and 6.20 mV
worst over their 12 samples at tt. Over 40 samples the same comparator read
3.70 mV and 9.54 mV, and 4.29 mV and 12.5 mV with its mismatch draws
shifted by four devices (attempt 10 under 'Cost of a conversion cycle'):
its sigma is about 4 mV, and the 12 samples had only given a low draw. The
sizes had been set from A_VT (2.9 mV for the 6/0.6 um pair) and a latch
four times the area of the one whose mismatch alone gave 2.75 mV ('Input
pair alone could not reach 4 mV').
Fix: twice the area at the same W/L, the pair 8.5/0.85 um (two fingers) and
the latch 1.13/0.37 um (NMOS) and 0.85/0.37 um (PMOS). On the same 40
samples (draws lined up, the widths scale each draw) it reads 3.16 mV
sigma and 9.71 mV worst, against 4.26 and 12.4 mV. The decision takes 0.77
to 0.82 ns instead of 0.64 to 0.68 ns, and the comparator's own power
rises from 0.40-0.60 to 0.58-0.84 uW over the samples (comp, tt).

## Input pair alone could not reach 4 mV
Mismatch seeds of the first-cut comparator read 8.2 mV sigma at tt (12
seeds, one at +21.9 mV). With mismatch
left on only in the latch (M3 to M6) the spread was 2.75 mV,
and with it on only in the tail, precharge, isolating inverters and output
latch it was 0.25 mV. So a larger input pair alone could
not reach 4 mV with margin: the 0.4/0.13 NMOS and 0.3/0.13 PMOS of the latch
alone use half of the budget.
Fix: the pair goes to 6/0.6 um (two fingers, 3.6 um2, 2.9 mV by A_VT) and the
latch devices to four times their area (0.8/0.26 NMOS, 0.6/0.26 PMOS). That
gives 2.64 mV sigma at tt and 2.55 mV at slow (comp, 12 samples each).

## Built-in offset larger than the test input
With the new pair, the inn device's 2% extra width gave 1.13 mV of offset at
fast. That is more than the 1 mV of the bench's positive window,
so that window decided negative (ok_pos = 0) and t_order_ns had no value.
Cause: the pair now runs near weak inversion, where a width skew gives
roughly skew x n kT/q, which grows with temperature.
Fix: 1% extra width, which gives 0.42, 0.48 and 0.60 mV at slow, tt and
fast (comp).

## Mismatch samples voided by the fixed +-1 mV windows
The first run with samples lost 9 of 12 runs.
A sample whose offset is beyond 1 mV decides both windows the same way, so
the latch never flips, the measures outn_up and outp_down find nothing, and
signoff voids the run.
Fix: the bench finds the offset first and then centres both windows on it,
so each decision has 1 mV of overdrive on every sample.

## Offset search lost its bounds
The bisection kept its bounds in vectors made by let. Every tran makes a new
current plot, so after the first step the bounds were out of sight
('&mid: no such variable') and the search ran on empty strings. The same
thing happened to the found offset after 'destroy all' ('&offset_center: no
such variable', alterparam with no value).
Fix: bounds and result live in shell variables (set), which survive new
plots; they are read as $name, not $&name.

## Comparator bench took 100 s
The 2 us transient with a 20 ps step ran 101,000 time points, because
ngspice caps the step at the smaller of tstep and a fiftieth of the span.
With mismatch samples the row would have cost 100 s a sample.
Fix: a 0.5 ns step limit (6,600 points, 14 s). On the first-cut comparator
at tt the times moved by at most 21 ps (t_decide_ns 1.137 to 1.116 ns,
t_first_ns 22.944 to 22.923 ns) and the powers by 0.2%. The search steps
use a 1 ns limit, and give the same offset as a 0.2 ns limit (0.776 mV on
the first cut). A whole run with the search takes about 25 s.

## Comparator power above its budget
The larger pair and latch raise the comparator's own power from 0.35 to
0.57 uW at tt (0.42 at slow, 0.70 at fast), against a budget of 0.35 uW. Most
of it is the channel charge of the 3.6 um2 pair, which is set again at every
decision; a pair of 3.0 um2 saves about 0.06 uW for about 0.3 mV more sigma.
The first cut's power row stood at 11.93 of 12 uW, so this change uses up
that margin until the OTA comes down to its budget. Not fixed; the OTA's lower current keeps the power row met (README).

## Last conversion of every deck lost
codes.tcl ignored a dvalid pulse that was still high at the end of the file.
With dvalid rising at the clock fall and falling at the next clock rise,
the last conversion of every converter deck ends in such a pulse (function:
dvalid at 61.25 us, file ends at 61.5 us), so every deck would have been one
conversion short of its count.
Fix: a pulse still high at the end of the file ends there and is read at
its middle.

## Setup measured from the wrong transition
Setup taken as the time from the last dout transition before a dvalid rise
reads about 1 us when dout changes just after dvalid rises (the last
transition before the rise is then the previous cycle's), so a swapped edge
looked like a wide margin.
Fix: setup runs from the last transition before the pulse's sample point
(its middle) to the rise, so a late code gives a negative setup
(tests: 'dout 0.4 ns late', setup_ns = -0.4).

## Step read where the sum gates open
The first reading took V(tp)-V(tn) at the logic's sum-off edge (s1 fall),
that is just before the sum gates open. At tt the top nodes moved by
0.4 to 1.3 mV within 1 ns of that edge, against steps of 6 to 60 mV, so a
small step read up to about 10% wrong.
Cause: within 0.5 ns of that edge the comparator resets from its first
decision, the sum gates open, the sampler's gates open (son falls) and the
drivers' enable rises (conv rose 0.4 ns after trk fell). No instant between
them is quiet.
Fix: the step is read as the comparator clock (xadc.clkc) first rises after
the sampling edge. The sum has settled by then (the reading 5 ns and 1 ns
earlier agrees to 1 uV at tt) and nothing else has moved the top nodes.
The differential charge of the sum switches opening is not in the reading.

## Residue read at the ts rise
The residue was first read where the logic's ts rises at the end of
conversion. There the top-switch buffer already moved the top nodes by
0.2 mV, 1 to 2% of a 10 to 16 mV residue. The control logic then
changed so that ts rises at the end of conversion only for a skipped copy
(the FIR cell closes the top switch itself once the reset is open), so the
edge is gone in a normal conversion.
Fix: the residue is read as the comparator clock rises for the last time in
the conversion (the decision on the residue). The kickback of that decision
returns to within 10 uV of the same level before the top switch closes.

## Input levels that left the residue signs to chance
A two-level input (+1.325 and -0.775 LSB) gave same-sign residue pairs in two
of five sums at tt. In a behavioural loop over copy gains 0.8 to
1.02 and offsets up to 0.1 LSB, no DC level or two-level input (a grid of
81 by 81 level pairs) kept every
sum's residues of opposite sign; a DC input at a code edge caught the wrong
C2 half but let the norm of a sum fall to 0.001 LSB, where any additive
error dominates.
Cause: the residue sequence of a second-order loop under a fixed input
depends chaotically on the copy gain and the offset.
Fix: the levels are set from reset, where empty write caps make the first
residues independent of the copy gain: conversion 0 samples a code centre
(residue near zero), and each later level aims at residues of -a, +a, ...
(a = 0.2 LSB) for a copy gain of 0.9. In the behavioural loop the wrong C2
half then errs by at least 67% of the norm in the worst of the sums of
conversions 3 to 9, and with offsets up to 0.03 LSB no norm falls below
0.24 LSB. At tt the circuit gave 63 to 88% in every sum (taps at tt with the planted fault).
A first version of these levels aimed at +a for conversion 0; checked from
conversion 3, it let the wrong half err by only 5% in the behavioural loop.

## First copy after reset came out short
At tt the sum of conversion 2 read a tap error of 5.4% against at most
4.1% in the later sums; its C2a held the copy of conversion 0, the first
after reset, which kept 0.900 of its residue where the later copies kept
0.952 to 0.974.
Cause: not traced. Conversion 0 copies 1.4 us after the run starts from
zero; the copies from conversion 1 on were steady.
Fix: the check starts at the sum of conversion 3, and conversion 0 samples
a code centre, so its short copy adds almost nothing to conversion 1.
Later runs: the short copies reach further than conversion 0. In the taps
run at tt the sum of conversion 3 errs by 9.50% and that of conversion 4 by
4.07%, the later ones by at most 0.93%; at slow the sums of conversions 3
to 5 err by 14.94, 9.21 and 6.19% and the later ones by 4.6 to 5.4%. The input
gates' nodes float in both phases and take their charge from the power-up
state: with flying capacitors three times larger the sum of conversion 4
erred by 0.04% instead of 4.07%, and that of conversion 3 by 6.03%
(attempt 6 under "Copy error far above 3%"). A logic reset leaves those
charges alone, so the transient belongs to power-up, not to the reset that
the row names.
Fix: the taps deck powers up, converts four cycles with copies, pulses the
logic reset at 5.1 us and checks the sums of conversions 3 to 9 after that
reset (converter.inc takes a second reset time, trst2, which the other
decks put beyond their runs). With the write-cap precharge and the OTA at
4.41 uA the sums err by 0.65 to 2.20% at tt, 2.44 to 3.00% at slow and
0.84 to 3.03% at fast (taps at each corner): row tap_check met.

## Reset loop margin read at the virtual ground only
ota_loop broke the reset loops at the virtual ground, while the OTA's flying
level shifts close a second path from each output to its input gates inside
the cell, so ota_reset_pm read the margin of one path with the other one
closed (74.7 to 110 deg depending on the flying capacitors; at tt the loop
broken there has only 5 dB of gain at low frequency, since the inner path
already holds the gates). Every path of the reset loop leaves from the
output, so the bench now reads the whole loop there by Blackman's formula,
as it does the CMFB: a test current into the outputs with the loop closed,
then with the four input gates held by huge capacitors, T = Z_open/Z_closed
- 1, differential and common mode, with and without the top node.
ota_reset_pm takes the worse of this and the virtual-ground break: 61.6 deg
at tt, 77.8 at slow and 58.3 at fast (the whole loop without the top node,
crossing at 11.1, 7.5 and 15.5 MHz), common mode 70.1, 82.6 and 68.0 deg
(ota_loop at each corner). With the holding capacitors in the deck the
operating point failed (NaN from the first gmin step, trouble at the copy
instance's bias), at tt or at ff 85 C 1.08 V depending on where in the deck
they stood, although they carry no DC; which state the solver was
heading for was not read. Nodesets that put each bias
instance near its running state (ibn 0.24 V, pg 0.85 V, vcm 0.49 V) solve
it at tt, slow, fast and the four crossings.


## Generator gate contacts on narrow devices
The kit's Magic generator puts the gate contact of a device under 1 um wide
0.16 um from the source and drain metal (M1.b asks 0.18), and at 0.15 um
wide leaves 0.063 um2 of Metal1 on each contact (M1.d asks 0.09); two
fingers of 0.13 um length get gate contacts 0.08 um apart. KLayout's deck
found 50 M1.d, 52 M1.b, 90 M2.b and 88 V1.b faults in the first OTA layout.
Fix: the layout scripts give such devices gate_to_polycont 0.5 (a parameter
the generator takes over its rule set), lengthen each contact's Metal1
0.4 um away from the gate, and join the gate contacts of short multi-finger
devices with one poly bar (conn_gates). Both cells then pass DRC.

## Ties too far from the devices
With its ties only under channel A and over channel D, each 13 to 24 um
high, the OTA's PMOS row stood more than 20 um from an n-well tie (LU.a, 2
faults) and the FIR's NMOS row more than 20 um from a substrate tie (LU.b,
52 faults). Fix: a row of ties just under each device row, on the track of
its rail nearest the row, with its stubs placed between the devices' stubs.

## A layout script's proc named units
The FIR script's helper that lists a capacitor's units was first called
`units`, which is also Magic's own command for the unit of measure; the
capacitor generator calls it, so every MIM came out empty and LVS found no
capacitor in the layout. Renamed unitlist.

## Wide single fingers in the OTA schematic
The OTA schematic has its tail (18 um) and input devices (20 um) as single
fingers; the layout draws them as 4.5 and 5 um fingers, which LVS matches
as parallel devices. The kit's PSP model does not scale with the width
there: at V_SG 0.5 V, V_SD 0.25 V and tt, a 20 um by 0.5 um PMOS finger
carries 1.09 uA an um, four fingers of 5 um 1.70, of 10 um 1.66, of 15 um
1.60 (a single-device deck on the kit's models); NMOS fingers of 4 and 8 um
(l 3 um) differ by 10%. So the drawn OTA draws 5.23 uA instead of 4.41 in
ota_loop at tt (signoff sim signoff/ovelta_ota.toml ota_loop, extracted),
its output common mode sits 25 mV higher and its NMOS inputs 21 mV nearer
triode. The same is true of the sampler's 16 um PMOS, not drawn yet.
Attempt 1: the schematic with the layout's fingers (input pairs 4 x 5 um,
tail 4 x 3.4 um to keep the current) read 4.26 uA and 56.5 dB at tt, 6.83
uA and 55.1 dB at fast, copy_error 2.09, 2.52 and 2.52% at tt, slow and
fast; but ota_loop found no operating point at slow (gmin and source
stepping failed, NaN at the copy instance's bias), nor with a 3.5 um tail.
Not kept: the schematic stays at single fingers until the operating point
at slow is found, and the extracted OTA's figures carry the difference.

## First-cut core layouts: channel wiring too heavy
Both cells are wired by one Metal3 track a net in each channel, every
device terminal dropping a stub onto it. That joins everything at the first
try (LVS matched at once) but lays long parallel tracks side by side: the
extraction finds 885 fF of wiring in the OTA and 2,948 fF in the FIR,
against 29 and 42 fF estimated in the schematics.
- FIR: the capacitor ratios read from the extracted cell (fir_ratios)
  are C_F 190 and 163 fF, C1 646 and 588 fF, C2a 404 and 365 fF at tt
  against 113, 362 and 180 fF on the schematic; C1/C_F and C2/C_F are 38 to
  44% off (row fir_ratio, signoff/ovelta_fir.toml). Each row of the
  capacitor array carries a track of every net it holds across the whole
  array, under the next row's plates, and the tracks of c1p, c2ap, vgp and
  outp run beside each other and beside the logic's.
- OTA: the loaded open-loop gain of the extracted OTA is 44.7 dB at tt
  against 57.0 dB on the schematic (row ota_gain). Besides the finger
  widths above, the channels couple each output to the input gates, which
  hang on the coupling capacitors only: ngp to outp 7.7 fF, ngp to outn
  5.8 fF, ngn to ngp 8.5 fF, pgn to pgp 13.2 fF. By a hand estimate, not
  checked by a run, the 1.9 fF left between the straight and the crossed
  output coupling on some 240 fF of gate closes a loop of about 6 at 57 dB,
  enough for a drop of this size; with the OTA's current restored to
  4.24 uA (attempt 1 above) the extracted gain was still 44.8 dB, so the
  finger widths are not the cause.
Fix to come: wire the capacitor plates and the virtual grounds, gates and
outputs by short dedicated paths away from the switched nets, shield the
gate nets, and keep the channel tracks for bias and logic only.

## CI after the wire loads left the OTA and the FIR
The first run of `.ci/run` after the OTA's and the FIR's wire-load
estimates left their schematics (commit 4f921ca) failed twice. The planted
C2 fault's patch no longer applied, as its context held the FIR's wiring
lines: it is now made against the present FIR. And both dc samples at fast
printed the same mean code, setup and hold to the last digit, which the
sign-off takes as no sign that mismatch acts (before, their hold times had
differed by 18 ps): the dc deck now also prints top_mean_mv, the mean
differential top-node voltage over the averaged conversions, which a short
copy of the deck (3.5 us at fast) read as -9.35 and -17.55 mV on samples 1
and 2.
