# Design failures

Each note gives the symptom, its cause, the fix and the run that showed it
(bench and corner, or the commit of a CI run). Copy figures are the copy
bench's worst error at tt / slow / fast unless a corner is named.

## Comparator cycle in the track half never decided
Symptom: a comparator cycle in the clock-high half took 236 ns or never decided
(whole converter, tt). Cause: its inputs, the top nodes on the virtual grounds,
had almost no signal and a common mode set by charge. Fix: no comparator cycle
while the clock is high; the cells order the clock rise: the FIR closes the OTA
reset only once every write gate is low and a write switch only once the reset
gate is low; the sampler's gate rises in 5 to 10 ns and falls fast, the
drivers' enable rises 1.2 to 2 ns late.

## Logic reset never applied in simulation
Symptom: the first sum pulled both top nodes down by 220 mV. Cause: rst_n low
from time zero gave the asynchronous resets no falling edge; Verilator started
every register at 0, the write caps' empty marks were clear, and the sum shared
charge with caps at 0 V. Fix: the converter benches pulse reset (low from 0.1
to 0.5 us).

## NMOS-only switches at mid-rail at the slow corner
Symptom: copy stretched, sum unsettled at slow (1.08 V, 0 C). Cause: a 1 um
NMOS at vcm (0.52 V) is about 65 kOhm there. Fix: transmission gates, 3/6 um
for the top and sum switches (about 10 kOhm at slow), 1/2 um for the reset and
write switches.

## Regenerative snap in the comparator clock stopped the transient
Symptom: 'timestep too small' where sarclk's snap device pulled its few-fF ramp
to ground with positive feedback (whole converter, tt; rshunt set and trtol 1,
which may have shared the blame). Fix: no snap device; the ramp runs down on
its 200 nA sink (about 0.07 uW of crowbar current in the long-channel sense
inverter); delay 24 to 29 ns over the corners (comp).

## Shared driver rails stopped the transient
Symptom: one enable pair a side feeding all plates through shared VREF and VSS
rails stopped the transient at the reference node (tt; rshunt set, trtol 1,
default chgtol). Cause: the rails floated while tracking. Fix: a per-plate
enable in series with each switch (6 devices a plate, not 10); with chgtol
1e-15 the shared rails came back (attempt 11 under 'Cost of a conversion
cycle'), VSS sitting at the input through the closed NMOS switches and VREF
floating between off PMOS devices while tracking.

## Operating point of the converter
Symptom: the whole converter's operating point does not converge (latches,
floating switch nodes), and the transient operating point can leave latches
metastable. Fix: converter and copy benches start with uic from zero and pulse
the logic reset; rshunt 1 Tohm ties the floating nodes.

## Comparator and comparator clock, first cut
At slow the comparator decided the wrong sign: the latch gates on the StrongARM
outputs loaded them by state; identical isolating inverters on both sides fixed
it. A MIM capacitor on the sarclk ramp stopped the slow operating point from
converging; device capacitances now set the delay. A PMOS-threshold sense stage
gave 12.6 to 33 ns over the corners; a supply-tracking inverter gives 20.7 to
24.7 ns.

## Transient stops with 'timestep too small'
Symptom: whole-converter runs stopped with 'timestep too small' (no node named)
as the comparator clock starts to rise, after the sarclk ramp has crossed its
sense inverter's trip point: function at slow after 24 and 34 us, at fast after
38 us, function_tt at tt after 14 us (reltol 1e-3); the runs are deterministic.
Cause: each stop is a NaN, not a stiff node. At the default chgtol (1e-14 C)
the few-fF clock nodes carry too little charge for the truncation test, so a
step of 0.4 to 1.9 ns spans a clock edge, its Newton solve diverges (the kit's
PSP model has no voltage limiting) and ngspice 45 restarts each smaller step
from the NaN iterate. With `save all` (30 us dc at slow, sample 1, gear, reltol
1e-4, stop at 9.316 us) the ramp falls in 1.3 to 2 ns steps, ready (about 3 fF)
grows from 8 to 410 mV over them, and the next step spans ready's edge, the
NAND3, the comparator clock and the regeneration. Fix: chgtol 1e-15 in every
converter deck (signoff/ovelta.toml [spice], benches/converter.inc), about 1.5
times the CPU of a cycle; ready is the sense PMOS's current integrated on a 30
fF MIM unit (ovelta_sarclk); the code-count decks' setting: 'Cost of a
conversion cycle', attempts 15 to 27. Run: with the MIM unit the 30 us dc deck
at slow ran through on both samples at the default chgtol and at reltol 1e-3
with chgtol 1e-15 (means 23.52, 23.56). No effect before the cause was found:
reltol 1e-3; xtrtol=7; no rshunt; step limits 1, 2, 5 ns; itl4=100, maxord=2,
gmin=1e-15; a 0.5 um sense inverter; a MOS or MIM timing capacitor; an inverter
for the NAND3; an ideal ramp current. At chgtol 1e-15, reltol 1e-3 stopped at
3.4 us (slow), trtol 7 at 74.3 us; with the MIM unit, trap at the default
chgtol or reltol 1e-3, and gear stopped 104-cycle dc runs at tt at chgtol 1e-14
or reltol 1e-3. A balanced first comparison (no tap summed) was not the cause;
the inn device stays 1% wider, a built-in offset the loop shapes.

## Cost of a conversion cycle
Symptom: the first whole-converter deck took 19.5 s of CPU a cycle at tt
against the 6 s budget; with chgtol 1e-15 about 45 s at tt, 56 s at slow and
fast. Cause: device evaluation (16.3 of 17.9 s). A cycle takes about 4,700
points: some 400 for each of the seven comparator decisions (clock rise,
regeneration, valid, reset, code change and plates, 60 to 140 steps of 2 to 5
ps each) and 400 around the sampling edge. Steps follow each edge's truncation
error, so points fall only with fewer sequential edges or devices. CPU seconds
move with the machine's load (2.1 times on unchanged circuits beside a CI's
eight decks), so from 9 on the attempts count iterations times PSP devices
(evaluations), each with the same codes. Decks (tt): A, the first 3 us run; B,
4.5 us with DC input (21,086 points, 199 s) or 13.5 us with an 83 kHz -1 dBFS
sine; C, function_tt cut to 4.5 us (two conversions at -0.85 V), 90,817
iterations on 358 devices (a92d6a3); D, the same on c29d2db, 85,404 on 334; E,
the same on 14a5ec9, 72,990 on 286 (20.88 million evaluations, the ratios'
base). Precise setting: gear, reltol 1e-4, chgtol 1e-15.

| # | deck | change | gave | kept |
|---|---|---|---|---|
| 1 | A | reltol 1e-3, step limit 1 to 2 ns | 1,485 against 2,599 points a cycle; a 100-cycle run stopped | no (KLU, device bypass: nothing) |
| 2 | A | per-plate enable in series with each switch (76 devices, not 124) | 32 against 39.5 s | yes |
| 3 | A | one buffer stage for valid, not five | within run-to-run spread | not recorded |
| 4 | A | xtrtol=7, no rshunt | 1,626 against 2,599 points; runs stopped | no, trtol stays 1 |
| 5 | B, sine | FIR gate logic on NAND gates with its interlocks (104 to 100 devices) | 605 against 611 s; codes part by 1 or 2 after six conversions (top switch 0.1 ns later) | not recorded |
| 6 | B | tstep 5 ns, not 1 ns; gear maxord 4 | 20,938 and 20,961 against 20,961 points | no gain |
| 7 | B | VREF's 1 nH shorted (diagnosis) | 19,344 points, 201 against 199 s | no |
| 8 | CI | function_tt 12 cycles a level (8 averaged), function 16 an end (12 averaged) | 40 and 27 cycles less; cost a cycle unchanged | yes |
| 9 | C | six comparator firings, not seven | 82,032 (-9.7%) | no: the copy would start while the residue unit and bit-1 plates settle, where the tap check reads |
| 10 | C | comparator's two clock buffers removed, sarclk output 0.45/0.6 um drives tail and precharge | 77,395 with 9 (-5.7%); offset: 'Comparator offset near 4 mV, not 2.6 mV' | yes |
| 11 | C | one driver enable a rail, not a plate (56 devices, not 76) | 90,096 (-0.8%) on 338 devices, about 6% fewer evaluations; copy 2.20% tt, 2.06% slow (2.22, 2.07) | yes |
| 12 | D | bench's kit inverters on clock, reset and six outputs, drivers' plate inverters, sarclk's en buffers removed | 82,299 on 290 devices (-16%) | yes; 'Plates moved while the write switches opened' |
| 13 | D | six firings: rsti rises slowly (0.15/2 um PMOS, 29 fF), top switch open about 11 ns after bit 1; residue read as the top switch's p gate falls | 75,739 (-8.0%); 4,452 against 4,987 points a steady cycle | yes |
| 14 | D | sarclk takes validb from the comparator's completion gate (two edges fewer a firing) | 72,589 against 76,324, 286 against 288 devices (-5.6%) | yes |
| - | D | method trap; itl4=40; 5 ns step limit | -22%, 0%, -2.4% iterations | no |
| 15 | E | trap, precise tolerances | 56,519 x 286, 0.774; 30 us dc at slow, fast, both samples, ran through | no |
| 16 | E | sarclk ready on a 30 fF MIM unit, precise | 73,160 x 285, 0.999; 30 us dc at slow ran through at default chgtol and at reltol 1e-3 | yes |
| 17 | E | 16, trap, chgtol 1e-14 | 37,275 x 285, 0.509 | no |
| 18 | E | 17, reltol 1e-3 | NaN stop at 1.309 us | no |
| 19 | E | FIR sum handshake sdone (starved delay, five firings a cycle), precise | 69,257 x 291, 0.965; 4,129 against 4,452 points a steady cycle | yes |
| 19 | E | 19 with 17's setting | 35,980 x 291, 0.502; 104-cycle dc stopped: fast s1 16.297 us, slow s2 15.329 us | no |
| 20 | E | 19, 17's setting, abstol 1e-10, vntol 1e-5 | 34,119 x 291, 0.476; dc stopped at slow 32.360, 23.355 us, fast 38.324, 11.308 us | no |
| - | E | 20 with a 5 ns step limit, not abstol, vntol; 20 with a 1 ns limit | 34,160 (6,991 against 8,104 accepted points); 37,511, 0.523 | no |
| 21 | E | 19, trap, chgtol 1e-15, reltol 1e-4; also with abstol, vntol | 53,636 and 50,429 x 291, 0.748, 0.703; not run whole | no |
| 22 | E | 19, gear, chgtol 1e-14, reltol 1e-4, abstol, vntol | 41,372 x 291, 0.577; dc at slow, fast ran through (err_pct 0, 0.094 / 0.063, 0.125%); tt s2 stopped at 21.325 us (CI of 96c0315) | no |
| 23 | E | 19, trap, chgtol 1e-15, reltol 1e-3, abstol, vntol | 28,984 x 291, 0.404; dc stopped at slow 39.306, 38.304 us, fast 4.283, 17.323 us | no |
| 24 | E | 19, gear, chgtol 1e-15, reltol 1e-3, abstol, vntol | 35,206 x 291, 0.491; tt s1 stopped at 18.366 us (CI of c6cca3b) | no |
| 25 | E | 24, step limited to 1 ns | 38,641 x 291, 0.539; dc at tt, slow, fast, both samples, ran through (err_pct 0, 0.094% tt and slow, 0.063, 0.094% fast); every converter deck ran through in CI of 3d35c8a | yes |
| 26 | E | 23, step limited to 1 ns | 32,221 x 291, 0.449; dc stopped at tt s2 13.289 us, fast s2 10.296 us | no |
| 27 | E | 24, step limited to 1.5 ns | 36,427 x 291, 0.508; not run whole | no |

Attempts 12 to 14, with the FIR's dead rstb inverter removed, take 27% of the
evaluations out of deck D. The stops of 18 to 24 fall 58 to 116 ns after a
sampling edge (26: 39 and 46 ns), where steps along sarclk's ready grow to 1.6
to 2 ns (see 'Transient stops with 'timestep too small''); why gear's grow
longer at tt than at slow and fast was not traced. Fix: attempts 16, 19 and 25;
the code-count decks (benches/converter.inc: dc, function, function_tt, power,
timing) take gear, reltol 1e-3, chgtol 1e-15, abstol 1e-10, vntol 1e-5, step 1
ns; the tap check, copy and block benches keep the precise setting. Deck E on
3d35c8a: 0.539 of the evaluations and 0.511 of the CPU of 14a5ec9 (49.8 against
97.3 s). The 61.5 us staircase at the precise setting took 1,025,557 iterations
against 566,810; its codes part at the eleventh conversion, and function_tt
reads 0.234% against 0.469% (limit 1%). Run: CI staircase cpu_s_per_cycle at tt
63.8 s (31fefa3, after 11), 56.6 s (e4f89ab, after 14), 12.1 s (3d35c8a, after
25; 2.68 million evaluations a cycle, 32 minutes and 208 CPU minutes on 8
cores, dc decks 1,241 to 1,280 s): twice the budget, in signoff/pending
(cpu_per_cycle).

## Copy error far above 3%
Symptom: the first cut's copy read 15.2 / 19.6 / 18.5%. Cause: its
current-reuse OTA had 35 to 39 dB of open-loop gain, so 1/(1 + A beta) with
beta = 0.108 alone was 10 to 14%. Fix: the second-cut OTA (attempt 1), write
caps charged through the conversion (8), a 116 nA tail branch (9), C_F drawn
4.8% small with C1 and C2 scaled (11): 2.22 / 2.07 / 2.50%, row copy_error met.
Run: copy at each corner, tap check as tap_err_pct, ota_loop; attempts 5 to 11
each on a copy of the tree with the changed cell.

| # | change | gave | kept |
|---|---|---|---|
| 1 | telescopic current-reuse stack, split AC-coupled gates, flying level shifts for the unity reset (doc/design_review.rst) | 4.8 / 13.2 / 4.6%, 54 to 58 dB loaded; slow settling 10.5% (tau about 200 ns), static 4.4% at fast and ff 85 C 1.08 V | yes |
| 2 | tail 42 instead of 36 times its reference (about 4.4 uA at tt) | 21.5% at slow (settling 17.9%, against 13.4%): tail in triode (V_SD 0.075 V), CMFB weaker | no |
| 3 | 2 um NMOS input, not 1 um | 4.6% static at ff 85 C 1.08 V; settling at slow 10.9 to 15.7% | no |
| 4 | NMOS cascodes 8/2 and 8/3, not 8/4 um | 4.78 / 13.25 / 4.60%; reset margin at fast restored | 8/3 yes |
| 5 | bias: D_P 0.3/4, D_PC 0.15/12, D_N 1.5/1 um (the 0.56/1 replica sat 46 mV above the input, outputs 46 mV below vcm) | 4.49% tt, 3.24% fast (static 4.22 to 2.75%), 17.39% slow (static 5.75%); tap 4.60% tt. D_PC 0.15/10, D_N 1/1 with 6: 3.58% fast, 15.91% slow, tap 6.13 / 10.90% tt / slow; PMOS cascode 0.21 to 0.26 V at ff 85 C | no |
| 6 | flying capacitors 1.5 times (10 x 10 um) | 4.77% tt, 13.85% slow; tap 8.12 / 14.08 / 4.25%. With 5: tap 3.65% tt, 1.60% fast, 11.56% slow, copy 19.62% slow. Three times: tap 6.03% tt, no reset-loop crossing | no |
| 7 | tail and reference diode at 2 um (18/2, 0.5/2 um) | 4.36 uA; crossing at slow 0.92 against 0.88 MHz; CMFB loop no longer crosses unity; 21/2 um tail: no operating point at tt | no |
| 8 | write caps charged to the OTA output during conversion | worst gain 0.868 to 0.909 slow, 0.952 to 0.964 tt, 0.955 to 0.957 fast; 3.60 / 9.15 / 4.18% | yes |
| 9 | OTA bias tail branch 116, not 100 nA (D_T mirror 0.58/2 um), 4.41 uA at tt | crossing 1.42 MHz tt, 1.01 slow (1.27, 0.88); 3.13% tt (static 2.07, settling 1.04), 6.89% slow (2.31, 4.51), 4.52% fast (static 4.75) | yes |
| 10 | with 8, 9, higher output level: NMOS replica 0.8/1; 1.5/1 with 16/1 PMOS cascodes; NMOS cascode diode 0.15/4 um | 3.95 fast, 7.64 slow; 3.05 fast, 10.57 slow (static 5.35); 4.31 fast: static error moves from fast to slow | no |
| 11 | with 9, C_F 3.81 units (fourth unit 4.4 x 3.555 um), then C1 11.85 units, C2a and C2b 5.75 units | C_F alone 1.95 / 2.79 / 2.38%, taps 7.72 / 1.88 / 8.75%; scaled 2.22% tt (static 3.08, settling 1.01), 2.07% slow (3.22, 4.54), 2.50% fast (2.04, 0.50); tap 2.32 / 2.02 / 2.83% | yes |

Left after attempt 4: at slow the loop crossed at 0.77 MHz (tau about 200 ns
against 85 ns for 0.5% in 450 ns): ibn is 177 nA at slow against 242 at tt
(constant-gm bias, wcs resistors) and the coupling capacitors keep 0.8 to 0.87
of gm, so 46 uS against 90 uS, about 7 uA at tt. At ff 85 C 1.08 V the loaded
gain is 53.6 dB, the NMOS input's gm/gds of 15 setting R_out (11.6 against 134
MOhm); 1 um long reset switches gave the same. Attempt 8: at the end of
conversion C1 and C2a still held the last delta or the sum's top-node level,
which the OTA had to undo, so the gain depended on the copy before (slow, -0.25
after -0.69 LSB: 1.045, then 0.928). The write switches now close at the first
comparator rise, once the FIR sees every sum switch open, and open at the clock
rise; the FIR's reset gate closes only after them and holds itself (an OAI21
fed back); switch_order's sum off to write on reads 0.204, 0.366, 0.116 ns.
Attempt 11: attempt 9's gains, 0.931 to 0.977, call for about 1.05 on
C_dac/C_F; the taps rose 5 to 9% (fit c1 1.049, 1.052, c2 1.082, 1.089 at tt,
fast), as the top node carries more than 0.8 unit, so C1, C2 and taps.tcl's
split were scaled: gains 1.01 to 1.02 tt, 0.97 to 0.99 slow, 1.00 to 1.02 fast.
Left: the settled gain is 3.1% above 8 at tt and slow, 2.0% at fast, so the
margin rests on the slow settling, 4.5% of the 448 ns window; the taps are
re-tuned from the extracted C_p.

## Switch orders left to races between logic outputs
Symptom: two orders were races between logic outputs: reset open before the top
switch closes (0.49 ns apart at slow, 0.20 at fast) and every sum gate off
before the sampler opens (0.29, 0.15 ns); the FIR's reset path is two gates
longer than its top-switch path. A first tsg = ts and (rst or reset-off) read
-1.2 ns with ts 1 ns before rst fell. Fix: ts stays low through a copy; the FIR
closes the top switch from its reset-off level (tsg = ts or reset-off) and
returns son, high while any sum n gate is high, into the sampler's first gate
(NOR of trk and son). Run: order at each corner, sampler 1 ns early: margins
0.122, 0.068, 0.04 ns at slow, tt, fast.

## Current-reuse stage cannot swing below its reset level at ff 85 C 1.08 V
Symptom: 64% to 575% static error at -0.2 V of swing (benches/study/cr_half.sp,
DC half circuit). Cause: with the gates at the output's reset level V_s =
V_GS,n, 0.33 V at slow and 0.20 V at ff 85 C 1.08 V (0.23 and 0.10 V for
weak-inversion N 20/4, P 40/2 um), and the output cannot go 0.2 V below V_s (5
dB at slow, unreachable at ff108). Fix: a telescopic stack with split
AC-coupled gates (V_s = vcm; doc/design_review.rst).

## Split AC-coupled gates: the offset storage
Symptom: gates biased from fixed levels in reset leave the OTA offset in the
copy (row 26 of doc/design_review.rst); with the PMOS gate on vbp and the reset
through the NMOS gate only, tau was about 100 ns and 0.93 mV of top-node
settling times 9.2 gave 7.6% static (copy, slow). Fix: the unity reset closes
through the coupling capacitors, flying level shifts (vcm - vbn, vcm - vbp) on
both gates sharing the output-side plate: tau about 35 ns, static 2.4% at slow.

## Bias levels from strong-inversion diodes
Symptom: D_P 0.3/2, D_PC 0.15/3, D_NC 0.15/4 um put tail and PMOS input in
triode at slow (V_SD 0.03, 0.07 V): copy 10.7% at slow, 17.6% at ff 85 C 1.08
V. Cause: the diodes' drop grows at ff 85 C while the weak-inversion stack's
saturation voltages fall. Fix (benches/study/bias_half.sp): D_P 0.3/2.5, D_PC
0.15/8, D_NC 0.15/6 um, a compromise leaving tail 0.075 / 0.125 V, PMOS input
0.135 / 0.2 V, NMOS input 0.13 / 0.13 V at slow / ff108 (a triode-PMOS replica
tracked worse, following ibn, 2.4 times larger at ff108).

## SC CMFB left the ota_loop operating point undefined
Symptom: no operating point (NaN). Cause: with AC-coupled gates no storage node
has a DC path, and the SC CMFB's node floats. Fix: a reset-type CMFB (tail gate
on pb in reset, the sensing capacitors hold the common mode; 14 switches and
two capacitors fewer) and 1e12 H ties in the bench giving each storage node its
switching level (1e9 H loaded the loop at 100 Hz: 38.8 dB; a wrong VCVS sign
railed the outputs). Run: ota_loop, slow, 59.5 dB at 1 kHz.

## ota_loop operating point at ss with bcs passives
Symptom: `make crossings` on 667ec0d found no ota_loop operating point at
ss_bcs (NaN from the first gmin step, trouble at ibn_copy). The nodesets had
come with rsti's weak pull-up (attempt 13 under 'Cost of a conversion cycle'),
without which ota_loop found none at tt and at fast left the conversion latch
open (`.ci/run` on bc99794). Cause: the bias at ss_bcs runs at ibn 0.305, pg
0.668, vcm 0.542 V, outside the nodesets' 0.24, 0.85, 0.49 V; without nodesets
the same operating point solves at tt, slow, fast and the four crossings
(ibn_copy, outp_copy, rstx, rsti equal to four digits). Fix: no nodesets; 1e12
H DC ties set each storage node and the conversion latch. Run: `make crossings`
on 3e74663, all 20 runs (doc/crossings.md).

## ota_loop operating point after the FIR's sdone gates
Symptom: with the FIR's sum handshake (commit 572c442) ota_loop at tt found no
operating point (NaN in the plain Newton solve, then gmin and source stepping
failed; CI of c6cca3b, 6063c9c); slow and fast solved. Cause: the plain solve's
first steps; without either half of the handshake, or with a 2 um delay NMOS,
the deck solved. Fix: `.options noopiter`. Run: ota_loop 90.40 / 93.28 / 90.10,
122.05 / 119.16 / 125.05, 60.82 / 77.84 / 57.40 deg at tt / slow / fast;
crossings on 3d35c8a within 1 deg of doc/crossings.md.

## Reset phase margin at fast, top node detached
Symptom: ota_reset_pm 37.7 deg at fast (slow 60.1, tt 58.8, ff108 52.3): the
reset loop crosses at 46 MHz, near the pole of the 8/4 um NMOS cascode's source
(about 100 fF of gate). Fix: an 8/3 um cascode. Run: ota_loop at each corner.

| change | gave | kept |
|---|---|---|
| PMOS input 12/0.5 um | 35.3 deg | no |
| NMOS cascode 8/2 um | 70.8 deg, 54.4 against 55.3 dB; copy 4.78 / 13.25 / 4.60%, 5.26% at ff 85 C; no operating point at slow, also with nodesets | no |
| NMOS cascode 8/3 um | 53.3 deg fast, 73.2 slow, an operating point at every corner | yes |

## Copy error on mismatch seeds is sign-dependent
Symptom: copy at tt on mismatch samples, second-cut OTA: 5.37, 10.2, 5.17%;
sample 2 copied +0.25 LSB with gain 0.90, -0.25 LSB with 0.98. Cause: the bench
wants 8 r, so a CDAC residue offset at code 16 counts as copy error, and an OTA
offset left by the reset looks the same. Split on 3e74663 (2.22, 3.39, 3.60%;
2.13% nominal), reading the top nodes too (residue 299 ns into the conversion
less the level 1 ns before the sampling edge): gain 1.018 to 1.019 on every
sample; held-delta offset (h+ + h-)/2 0.15, -0.37, +1.69, -2.03 mV nominal and
samples 1 to 3. Sample 2: residue -0.09 mV (0.78 mV at the output) plus 0.92 mV
from the OTA; sample 3: -2.0 mV all from the OTA, 1.6% of a quarter-LSB delta,
plus the trim's 1.9% gain excess, 3.6%. An earlier split put the reset's offset
within 1 mV of the write caps' level before the copy. Attempts kept the device
count, so draws stay on their devices (`signoff sim signoff/ovelta.toml copy
--corner tt --samples 3`):

| # | change | samples 1 / 2 / 3 | offsets (mV) | kept |
|---|---|---|---|---|
| 1 | FIR reset switches (vg to out) 0.5/1 um | 2.22 / 3.39 / 3.62% | unchanged | no, not the cause |
| 2 | gate-side flying switches XFB, XFE, XFEP at 0.15 um | 3.19 / 4.29 / 3.30% | -1.56, +2.80, -1.62 | no, larger threshold mismatch |
| 3 | flying level-shift capacitors twice the area | 2.23 / 3.48 / 3.46% | -0.38, +1.81, -1.85 | no, 0.12% for four capacitors twice the area |
| 4 | coupling capacitors twice the area | 2.99 / 4.30 / 3.99% (nominal 3.02%, gain 1.023 to 1.027, no C_F re-trim) | -0.32, +1.63, -1.46 | no |

Fix: none yet; the offset is not the FIR's reset switch, the flying capacitors'
size or the gate node's capacitance. Best 3.48% (attempt 3); row copy_error
runs nominal devices; signoff/pending (copy_mismatch).

## Plates moved while the write switches opened
Symptom: the tap check at tt rose from 2.56 to 3.80% without the drivers' plate
inverters (attempt 12 under 'Cost of a conversion cycle'). Cause: the plate
commands, cleared at the clock rise and now a gate earlier, moved plates before
the rail enables were off; through the closed top switch the held delta on C1
moved 0.4 to 1.0 mV, about 1% (0.02 to 0.19 mV before). Fix: plate commands
clear only at reset and take the first trial at the first comparator rise. Run:
taps at tt, 2.39% with seven firings.

## Comparator offset near 4 mV, not 2.6 mV
Symptom: the rows comp_offset_sigma and comp_offset read 2.64 mV sigma on their
12 samples at tt, about 4 mV on 40. Cause: the first fix (the latch alone had
given 2.75 mV, M3 to M6 at 0.4/0.13 and 0.3/0.13 um, the tail, precharge and
output stages 0.25 mV) took the pair to 6/0.6 um, 2.9 mV by A_VT, and the latch
to four times its area (0.8/0.26, 0.6/0.26 um), judged on a low draw. Fix:
twice that area at the same W/L, pair 8.5/0.85 um, latch 1.13/0.37 and
0.85/0.37 um; decision 0.77 to 0.82 ns (0.64 to 0.68), power 0.58 to 0.84 uW
(0.40 to 0.60). Run: comp at tt; four devices fewer at the cell's head shift
every later draw, so "lined up" runs draw on the devices of the cell without
clock buffers.

| comparator | samples | sigma (mV) | worst (mV) |
|---|---|---|---|
| first cut | 12 | 8.2 | 21.9 |
| pair 6/0.6 um, latch 4x, clock buffers | 12 | 2.64 (2.55 at slow) | 6.20 |
| same | 40 | 3.70 | 9.54 |
| clock buffers removed (attempt 10 of 'Cost of a conversion cycle') | 40 | 4.26 | 12.4 |
| clock buffers at the cell's end, lined up | 40 | 4.29 | 12.5 |
| sarclk NAND stack three times wider | 40 | 4.26 | |
| pair 8.5/0.85 um, latch 2x more, lined up (kept) | 40 | 3.16 | 9.71 |

## Built-in offset larger than the test input
Symptom: t_order_ns had no value at fast (ok_pos = 0). Cause: the inn device's
2% extra width gave 1.13 mV, beyond the bench's 1 mV positive window; near weak
inversion a width skew gives about skew x n kT/q, growing with temperature.
Fix: 1% extra width: 0.42, 0.48, 0.60 mV at slow, tt, fast (comp).

## Mismatch samples voided by the fixed +-1 mV windows
Symptom: the first comparator run with samples lost 9 of 12 runs. Cause: with
an offset beyond 1 mV both windows decide alike, the latch never flips, outn_up
and outp_down find nothing. Fix: the bench finds the offset first and centres
both windows on it (1 mV of overdrive on every sample).

## Offset search lost its bounds
Symptom: '&mid: no such variable', then '&offset_center: no such variable'
after 'destroy all'. Cause: bounds in let vectors; every tran makes a new
current plot. Fix: bounds and result in shell variables (set), read as $name.

## Comparator bench took 100 s
Symptom: a 2 us transient with a 20 ps step ran 101,000 points (100 s a
sample). Cause: ngspice caps the step at the smaller of tstep and a fiftieth of
the span. Fix: a 0.5 ns step limit, 6,600 points, 14 s; on the first cut at tt
the times moved by at most 21 ps (t_decide_ns 1.137 to 1.116, t_first_ns 22.944
to 22.923), powers by 0.2%; the search steps use 1 ns and find the offset of
0.2 ns (0.776 mV); about 25 s with the search.

## Comparator power above its budget
Symptom: the larger pair and latch raise the comparator's power from 0.35 to
0.57 uW at tt (0.42 slow, 0.70 fast) against 0.35 uW. Cause: mostly the channel
charge of the 3.6 um2 pair, set at every decision; 3.0 um2 saves about 0.06 uW
for about 0.3 mV more sigma. Fix: none; the power row stood at 11.93 of 12 uW
with the first cut, and the OTA's lower current keeps it met (README).

## Last conversion of every deck lost
Symptom: every converter deck one conversion short. Cause: codes.tcl ignored a
dvalid pulse still high at the end of the file (function: dvalid at 61.25 us,
end at 61.5 us). Fix: such a pulse ends at the file's end and is read at its
middle.

## Setup measured from the wrong transition
Symptom: setup read about 1 us when dout changed just after dvalid rose. Cause:
setup ran from the last dout transition before the rise, the previous cycle's,
so a swapped edge looked like a wide margin. Fix: setup runs from the last
transition before the pulse's middle; a late code gives a negative setup (test
'dout 0.4 ns late', setup_ns = -0.4).

## Step read where the sum gates open
Symptom: read at the logic's sum-off edge (s1 fall), the top nodes moved 0.4 to
1.3 mV within 1 ns at tt, against steps of 6 to 60 mV: up to about 10% wrong.
Cause: within 0.5 ns the comparator resets, the sum and sampler gates open (son
falls) and the drivers' enable rises. Fix: the step is read as xadc.clkc first
rises after the sampling edge (5 ns and 1 ns earlier agree to 1 uV); the sum
switches' opening charge is not in it.

## Residue read at the ts rise
Symptom: at the ts rise the top-switch buffer had moved the top nodes by 0.2
mV, 1 to 2% of a 10 to 16 mV residue; ts now rises at the end of conversion
only for a skipped copy. Fix: the residue is read at the last comparator clock
rise of the conversion; its kickback returns within 10 uV before the top switch
closes.

## Input levels that left the residue signs to chance
Symptom: a two-level input (+1.325, -0.775 LSB) gave same-sign residue pairs in
two of five sums at tt; in a behavioural loop (gain 0.8 to 1.02, offsets to 0.1
LSB) no DC level or pair (81 by 81) kept every pair opposite. Cause: the
residues of a second-order loop depend chaotically on gain and offset. Fix:
levels from reset, where empty write caps free the first residues of the gain:
conversion 0 at a code centre, then residues of -a, +a, ... (a = 0.2 LSB) at
gain 0.9; the wrong C2 half then errs by at least 67% in the sums of
conversions 3 to 9, no norm below 0.24 LSB (+a first: 5%). Run: taps at tt with
the planted fault, 63 to 88% in every sum.

## First copy after reset came out short
Symptom: the first copy after reset kept 0.900 of its residue (later 0.952 to
0.974); the sums of conversions 3 and 4 erred by 9.50 and 4.07% at tt, 3 to 5
by 14.94, 9.21, 6.19% at slow. Cause: the OTA's gate nodes float and take their
charge from power-up, which a logic reset leaves alone (three times larger
flying capacitors: 0.04% at conversion 4). Fix: the taps deck powers up,
converts four cycles, resets at 5.1 us (trst2) and checks conversions 3 to 9
after it. Run: taps, 0.65 to 2.20% tt, 2.44 to 3.00% slow, 0.84 to 3.03% fast.

## Reset loop margin read at the virtual ground only
Symptom: ota_reset_pm read 74.7 to 110 deg with the flying capacitors' size; at
tt the loop broken at the virtual ground had 5 dB at low frequency. Cause: the
flying shifts close a second path from each output to its gates, which stayed
closed. Fix: the whole loop is read at the output by Blackman's formula, T =
Z_open/Z_closed - 1 (gates held by huge capacitors), differential and common
mode, with and without the top node; ota_reset_pm is the worse break. The
holding capacitors broke the operating point (NaN at the copy bias) until
nodesets, later DC ties ('ota_loop operating point at ss with bcs passives').
Run: ota_loop, 61.6 / 77.8 / 58.3 deg (crossing 11.1, 7.5, 15.5 MHz), common
mode 70.1 / 82.6 / 68.0 deg at tt / slow / fast.

## Generator gate contacts on narrow devices
Symptom: KLayout DRC found 50 M1.d, 52 M1.b, 90 M2.b, 88 V1.b faults in the
first OTA layout. Cause: the kit's Magic generator puts a sub-1 um device's
gate contact 0.16 um from source/drain metal (M1.b asks 0.18), leaves 0.063 um2
of Metal1 on it at 0.15 um (M1.d asks 0.09) and two 0.13 um fingers' contacts
0.08 um apart. Fix: gate_to_polycont 0.5, contact Metal1 lengthened 0.4 um away
from the gate, a poly bar joining the gate contacts of short multi-finger
devices (conn_gates); both cells then pass DRC.

## Ties too far from the devices
Symptom: LU.a (2 faults, OTA PMOS row) and LU.b (52, FIR NMOS row), more than
20 um from a tie. Cause: ties only under channel A and over channel D, 13 to 24
um high. Fix: a row of ties under each device row, on its nearest rail's track,
stubs between the devices' stubs.

## A layout script's proc named units
Symptom: every MIM came out empty; LVS found no capacitor. Cause: the FIR
script's helper `units` shadowed Magic's command of that name, which the
capacitor generator calls. Fix: renamed unitlist.

## Wide single fingers in the OTA schematic
Symptom: the drawn OTA takes 5.23 uA instead of 4.41 at tt, output common mode
25 mV higher, NMOS inputs 21 mV nearer triode (`signoff sim
signoff/ovelta_ota.toml ota_loop`, extracted). Cause: the schematic's tail (18
um) and inputs (20 um) are single fingers, the layout's 4.5 and 5 um, and the
kit's PSP model does not scale with width: at V_SG 0.5 V, V_SD 0.25 V, tt, a
20/0.5 um PMOS carries 1.09 uA an um, 5, 10, 15 um fingers 1.70, 1.66, 1.60;
NMOS fingers of 4 and 8 um (l 3 um) differ by 10%; likewise the sampler's 16 um
PMOS. Attempt 1, the layout's fingers in the schematic (tail 4 x 3.4 um): 4.26
uA, 56.5 dB at tt, 6.83 uA, 55.1 dB at fast, copy_error 2.09 / 2.52 / 2.52%, no
operating point at slow, nor with a 3.5 um tail. Fix: the schematic as drawn
(ng, w the total, junctions from the kit): tail 4 x 4.5 um, PMOS inputs
4 x 4 um (16 um, was 20), cascodes 2 x 4 um, NMOS inputs 2 x 5 um; the
sampler's devices of 4 um and more in 2 um fingers; then resized:

| step | change | gave (ota_loop / copy, schematic) | kept |
|---|---|---|---|
| 1 | fingers only | 5.23 uA at tt: the 4.5 um tail fingers carry more per um than the 0.5 um reference diode | no |
| 2 | XB1 0.58 to 0.48 um (tail branch 96 nA) | 4.49 uA at tt | yes |
| 3 | (copy at slow) | 1.74 to 3.49%; NMOS fingers alone 2.84%, PMOS and tail alone 1.36%: the error follows the vbn replica | no |
| 4 | XDN 0.56 to 0.8 / 0.45 / 0.38 um | copy at slow 5.58 / 2.59 / 2.07% | 0.38 |
| 5 | XDNC l 6 to 9 um (12 um tried) | NMOS input V_DS 0.108 to 0.129 V at slow (12 um: NMOS cascode 0.235 V at fast) | 9 um |
| 6 | PMOS inputs l 0.7 um; w 16 in place of 20 um | 0.7 um: -0.3 to -0.45 dB (55.81 tt, 53.87 fast); 16 um: +0.2 dB | 16 um, l 0.5 |

Run: `signoff sim signoff/ovelta.toml ota_loop --corner tt,slow,fast
--schematic` and `copy --corner tt,slow,fast`: 4.49 / 2.78 / 7.38 uA,
57.4 / 58.0 / 55.9 dB, copy_error 2.71 / 2.04 / 2.90% (the FIR's fingers
drawn at the same time); the OTA alone on kit loads (ota_alone) reads
57.40 / 57.96 / 55.89 dB against ota_loop's 57.38 / 57.95 / 55.87. The
first-cut layout, resized to match, passes LVS and reads 44.7 / 45.3 /
43.9 dB extracted.

## First-cut core layouts: channel wiring too heavy
Symptom: extraction finds 885 fF of wiring in the OTA, 2,948 fF in the FIR (29
and 42 fF estimated). FIR (row fir_ratio): C_F 190 and 163, C1 646 and 588, C2a
404 and 365 fF at tt against 113, 362, 180 fF, ratios 38 to 44% off. OTA:
loaded gain 44.7 dB at tt against 57.0 (row ota_gain). Cause: one Metal3 track
a net in each channel, a stub from every terminal. In the FIR every array row
carries a track of each of its nets under the next row's plates, c1p, c2ap,
vgp, outp side by side; in the OTA the channels couple outputs to the floating
gates (ngp to outp 7.7 fF, to outn 5.8, ngn to ngp 8.5, pgn to pgp 13.2): by a
hand estimate, not run, a 1.9 fF imbalance on some 240 fF of gate closes a loop
of about 6 at 57 dB; at 4.24 uA the extracted gain was still 44.8 dB, so not
the fingers. Fix to come: plates, virtual grounds, gates and outputs on short
paths away from switched nets, gates shielded, channels for bias and logic
only.

## Fingers moved the taps at slow
Symptom: with the devices drawn with their fingers, tap_check at slow read
4.40% (limit 4; 1.52% before), 1.64% at fast (1.84 before); the steps fell
1.9 to 4.4% short at slow and stood 1.5% high at fast. Cause: the OTA's new
sizes (see 'Wide single fingers in the OTA schematic') lowered the copy
gain at slow against tt and fast (copy bench 0.980, 1.028, 1.029): the FIR
unchanged read 4.06% at slow on those cells; the FIR's switch fingers added
0.34 points with the written nodes and virtual grounds on the fingers'
outer diffusions (0.54 with them on the shared middle one, attempt 1).
Fix: C1 and C2 1.2% larger (11.85 to 11.99 units, 5.75 to 5.82), so the
taps centre between slow and fast; fir_ratios' reference ratios follow the
schematic (3.2237 and 1.6039 at tt). Run: `signoff sim signoff/ovelta.toml
taps --corner C` at tt, slow and fast, and the dc runs of CI (see the
README's results).

## Plate-to-plate coupling on the redrawn FIR columns
Symptom: a first redrawn FIR array (columns C2b C1 C2a C_F | C_F C2a C1
C2b, 5 um unit pitch, one TopMetal1 strap a column, 63.2 x 85.4 um with an
empty switch band, DRC clean on the array alone) puts about 6.6 fF on c1p
(1.9% of C1) and 5.4 fF on c2ap (3.2% of C2a) before any switch or link.
Cause: TopMetal1 plates of neighbouring columns 1.7 um apart couple about
0.17 fF an um of column. Fix, not yet done: wider column gaps or VSS
columns between written nodes, C2 beside short neighbours; the switches,
the gate logic and the links between a capacitor's two columns are still
to be drawn, so the cell keeps its first-cut script. Run: Magic extraction
of the array (`layout/ovelta_fir_new.tcl`, not in the build).

## CI after the wire loads left the OTA and the FIR
Symptom: `.ci/run` on commit 4f921ca failed: the planted C2 fault's patch no
longer applied (its context held the FIR's wiring lines), and both dc samples
at fast printed the same mean code, setup and hold (hold had differed by 18
ps), which the sign-off takes as no sign of mismatch. Fix: the patch is made
against the present FIR; the dc deck also prints top_mean_mv, the mean
differential top-node voltage. Run: a 3.5 us dc deck at fast, -9.35 and -17.55
mV on samples 1 and 2.
