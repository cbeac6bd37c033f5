# Ovelta

Ovelta is a 5-bit asynchronous SAR ADC with second-order error-feedback noise
shaping for a sensor hub on IHP SG13G2. It samples at 1 MS/s with an
oversampling ratio of 25 for a 20 kHz band, and aims at 66 dB SNDR from at most
12 uW of analog supply and reference power.

A plain SAR throws its conversion residue away. Ovelta keeps it: after the
last decision a small OTA copies the residue, with a gain set by the ratio of
the CDAC to a feedback capacitor C_F, onto the FIR capacitors C1 and C2. At the
next sampling edge, while the sampling gates still hold the bottom plates on
the input, C1 (the z^-1 tap) and the C2 written two cycles earlier (the z^-2
tap, ping-pong C2a/C2b) share charge with the CDAC top nodes. The quantizer
then sees x + c1 r[n-1] - c2 r[n-2], and its error is shaped by
NTF(z) = 1 - c1 z^-1 + c2 z^-2.

```
 inp,inn --200R--> ovelta_sampler --+--> bottom plates <-- ovelta_drv <-- vref
                                    |        ovelta_cdac (2 x 32 units)
                                    |   top nodes tp,tn
                 ovelta_comp <------+------> ovelta_fir: top switch, C_F, C1,
                 (StrongARM)        |        C2a, C2b, write and sum switches
                      | valid       |             | virtual grounds, outputs
                 ovelta_sarclk      |        ovelta_ota (telescopic, reset CMFB)
                      |             |             | ibn, vcm
                 rtl/ovelta_ctrl.sv (d_cosim)  ovelta_bias (constant gm)
                      |
                 dout[4:0], dvalid
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of
commit 3d35c8a (2026-12-24), unchanged. The converter's sign-off ended
SIGNOFF OPEN (every row that failed is in `signoff/pending`, as the model,
logic and flow rows are not built yet) after 1,895 s, faults PASS; those of
the OTA and the FIR bank drawn alone ended SIGNOFF OPEN too (see Layout).
The whole run took 32 minutes of wall time (07:45 to 08:17) and 208
minutes of CPU (user 207.6 min, sys 0.6 min) on this machine; the six dc
decks took 1,241 to 1,280 s each. All figures are on the schematic: every
analog block is transistors with junction areas and estimated wire loads
(save the OTA and the FIR bank, whose estimates left their schematics, the
reference of their layouts' LVS, once they were drawn), the logic is the
RTL through d_cosim, and the converter runs on no extracted layout yet, so
rows that the specification states on the extracted core are schematic
figures. The run of commit 923b90a, before the FIR timed its own sum and
before the code-count decks' looser setting, read the figures in brackets
where they differ.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_tt, worst level error (five levels, 12 cycles a level, 8 averaged) | <= 1% of span | 0.469% (0.234%) | | | met (schematic) |
| function, worst end error (+-0.89 V, 16 cycles each, 12 averaged) | <= 1% | 0.292% | 0.229% (0.031%) | 0.031% | met (schematic) |
| dc_mean, 100-cycle mean at +0.5 V, mismatch samples 1 and 2 | <= 1% | 0%, 0.094% (0.031%, 0.125%) | 0%, 0.094% (0.031%, 0.063%) | 0.063%, 0.094% (0.094%, 0.094%) | met (schematic) |
| power, analog supply plus reference (conversions 4 to 13) | <= 12 uW | 9.16 uW (9.04) | | | met (schematic) |
| power stretch | <= 7 uW | 9.16 uW | | | missed, stretch |
| conversion_time, sampling edge to residue switch settled | <= 300 ns | | 180.2 ns (215.8) | | met (schematic) |
| copy_error, residues to +-(0.5 LSB + 12 mV), both orders | <= 3% | 2.30% (2.31%) | 1.62% (1.61%) | 2.53% (2.54%) | met (schematic, nominal devices) |
| ota_pm, copy configuration | >= 60 deg | 90.4 | 93.3 | 90.1 | met (schematic) |
| ota_cm_pm, CMFB loop in copy | >= 45 deg | 122.1 | 119.2 | 125.1 | met (schematic) |
| ota_reset_pm, worse of whole loop and virtual-ground break | >= 45 deg | 60.8 | 77.8 | 57.4 | met (schematic) |
| bias_startup, to 98% of the running current | <= 20 us | 9.61 us | 10.97 us | 9.57 us | met (schematic) |
| switch_order, smallest margin of the ordered switch edges (project row) | >= 0 ns | 0.145 ns (0.068) | 0.241 ns (0.121) | 0.093 ns (0.040) | met (schematic) |
| tap_check, top-node step against c1 r[n-1] - c2 r[n-2] (project row) | <= 4% | 1.76% (1.68%) | 1.52% (1.44%) | 1.84% (1.72%) | met (schematic) |
| comp_offset_sigma, 12 mismatch samples (project row) | <= 4 mV | 2.52 mV (2.54) | | | met (schematic) |
| comp_offset, every sample (project row) | <= 12 mV | 4.88 mV (4.91) | | | met (schematic) |
| dvalid_setup, dout to dvalid (project row) | >= 245 ns | 250.1 ns (250.0) | | | met (schematic) |
| sndr, model_agreement, logic and flow rows | | | | | not built yet |

C_F is drawn 4.8% small, so that the OTA's finite gain and settling bring
the copy gains of the three corners within the 3%, and C1 and C2 are
scaled to keep the taps at c1 and c2 (11.85 and 5.75 units). The copy
error's static part, the settled gain's distance from 8, holds that trim
(3.06%, 3.26% and 2.05% at tt, slow and fast), its settling part is 0.85%,
4.06% and 0.55% (`make copy-parts` on commit 3d35c8a, outside CI). The
loaded open-loop gain of the OTA (ota_loop, CI run of commit 3d35c8a) is
57.0, 58.1 and 55.1 dB, its current 4.41 uA at tt. In the
taps runs of the same run the copy part of the tap error is 2.45%, 1.15% and
2.91% and the sum part 0.78%, 0.83% and 1.13% at tt, slow and fast (2.94,
3.93 and 3.69% and 1.83, 2.16 and 1.83% in the run of commit 31fefa3): the
logic holds the plate commands through the clock-high half,
and a plate kick into the held deltas that the drivers' inverters had kept
small is gone
(`doc/design_failures.md`, 'Plates moved while the write switches
opened'). The FIR cell times the sum itself: its handshake sdone rises a
starved-NMOS delay after the top switch opens (25.0 ns of sum at slow,
18.7 at tt, 17.3 at fast; the order runs of the run of commit 3d35c8a)
and falls
once the sum switches are open, and the logic ends the sum at its rise and
turns the drivers on at its fall, so a conversion fires the comparator five
times, once a bit. The conversion ends at the fifth firing, and the FIR
cell holds the top switch open about 11 ns after it while the last plates
settle; the tap check reads each sum step at the sdone rise and each
residue as the top switch's p gate starts to fall. ota_reset_pm takes the
whole reset loop, read at the OTA outputs, as well as the break at the virtual ground (row 28 of
`doc/design_review.rst`). The comparator's pair and latch have twice the
first cut's area: over 40 mismatch samples at tt the first sizes had read
3.70 to 4.29 mV sigma although the rows' 12 samples read 2.64 mV, and the
present sizes read 3.16 mV sigma and 9.71 mV worst over 40 samples
(`signoff sim signoff/ovelta.toml comp --corner tt --samples 40`, on the
tree of commit 1078818, whose comparator cell differs from this one only by
its validb port; row 12 of `doc/design_review.rst`). On mismatch samples 1
to 3 the copy bench reads 2.22, 3.39 and 3.60% at tt against 8 r (`signoff
sim signoff/ovelta.toml copy --corner tt --samples 3` on commit 3e74663,
outside CI): the copy gain is that of the nominal run on every sample, and
an offset of the held delta adds up to 1.6%, up to 2.0 mV from the OTA
side and up to 0.78 mV from the CDAC's residue at the code the bench
converts; four resizing attempts did not find the OTA side's source
(`signoff/pending`, copy_mismatch; `doc/design_failures.md`). The planted fault (the C2 halves' sum gates swapped) is caught: the
tap check reads 66.5 to 69.2% with it (faults, same run).
After power-up the OTA's floating input gates take about five copies to
settle, so the first sums err by more (row 30 of `doc/design_review.rst`);
the taps deck converts four cycles, resets the logic and checks the sums
after that reset. The crossings of the ranges are recorded in
`doc/crossings.md`.

Power at tt by block, each from a named run of the same run: the OTA draws
4.41 uA (5.30 uW, ota_loop), the comparator and its clock 1.66 uW at the
comparator bench's own firing rate (comp, sample 1; 1.04 uW before the
comparator clock's ready node was integrated on a 30 fF MIM unit), the
reference 1.32 uW (power); the analog supply draws 7.84 uW in all (power).

The code-count decks (dc, function, function_tt, power, timing) run with
gear, reltol 1e-3, chgtol 1e-15, abstol 100 pA, vntol 10 uV and a 1 ns step
limit, the precision benches with reltol 1e-4; every whole run of this CI
completed. The staircase run costs 12.1 s of CPU and 2.68 million device
evaluations (Newton iterations times PSP transistors) a conversion cycle at
tt, against a budget of 6 s. A 4.5 us tt deck takes 0.539 of the device
evaluations of commit 14a5ec9 and 0.511 of its CPU, run side by side, with
the same codes; on the whole staircase function_tt reads 0.469%, where the
precise setting reads 0.234% (the loop takes another path from the
eleventh conversion; run outside CI on commit 3d35c8a). CI took 32 minutes
and 208 CPU minutes here; a later clean-clone run of commit 94bb5ea, with
the same figures, took 40 minutes and 265 CPU minutes (user 264.6, sys
0.8). On 2 cores that is 104 to 133 minutes at least, so CI may pass its
120 on a slow machine. The cost
stands in `signoff/pending` (`doc/design_failures.md`, 'Cost of a
conversion cycle', 27 attempts).

## Running it

Run the converter at the typical corner (the five-level staircase of the
row function_tt):

    make sim-tt

Run the tests and the whole sign-off, as continuous integration does:

    bash .ci/run

`.ci/run` installs what is missing, builds the logic library that ngspice
loads (`make rtl`), draws the OTA and the FIR bank (`make layout`, Magic),
runs the project's own tests (`make test`), prints `signoff/pending` and
runs `signoff run` on each configuration in `signoff/` at every corner,
side by side: the converter (`ovelta.toml`) and the OTA and the FIR bank
drawn alone (`ovelta_ota.toml`, `ovelta_fir.toml`). It ends with the
staircase run's cost a cycle, in CPU seconds and in device evaluations
(Newton iterations times PSP transistors), and the CPU time of the run.
`make layout-png` redraws the pictures of the layouts under doc/.

Three longer runs stay outside CI, and their results are recorded:

    make crossings     # each block's shortest bench at the crossings (doc/crossings.md)
    make ota-study     # the OTA candidate decks at slow and ff 85 C 1.08 V (doc/design_review.rst)
    make copy-parts    # the copy error's static and settling parts at the three corners

## Layout

The OTA and the FIR bank are drawn by the Magic Tcl scripts
`layout/ovelta_ota.tcl` and `layout/ovelta_fir.tcl` from the kit's device
generators; `make layout` writes build/layout/*.gds. Each cell is signed
off alone, kind analog, in `signoff/ovelta_ota.toml` and
`signoff/ovelta_fir.toml`: both pass DRC in the kit's KLayout deck, LVS and
extraction (the run of `.ci/run` on commit 3d35c8a above). The OTA is
100.3 by 90.0 um (9,023 um2) with 886 fF of extracted wiring, the FIR bank,
with its sdone delay, 146.7 by 194.0 um (28,445 um2) with 3,198 fF. The OTA's input pairs and cascodes are unit devices in ABBA
order with dummies; the FIR's C_F, C1, C2a and C2b of both sides are 56
units in a common-centroid array inside a ring of dummies.

![OTA layout](doc/ovelta_ota_layout.png) ![FIR layout](doc/ovelta_fir_layout.png)

This first cut is not yet good enough to replace the schematics in the
converter: every net runs on a Metal3 track in shared channels, so the
FIR's capacitors carry 50 to 220 fF of wiring each and its ratios C1/C_F
and C2/C_F read 39 to 45% off (row fir_ratio, limit 1%), and the extracted
OTA's loaded gain is 43.8 to 45.4 dB against 55.0 to 58.0 on the schematic
(row ota_gain, limit 54 dB), from output-to-gate coupling in the channels.
Both rows stand in `signoff/pending`, and the converter's rows still run on
the schematics (`doc/design_failures.md`, "First-cut core layouts: channel
wiring too heavy" and "Wide single fingers in the OTA schematic").

## Sign-off

The project needs the `signoff` command (`signoff help`), which runs the
benches under `benches/` at the corners of `signoff/ovelta.limits.toml` and
holds each figure to the specification. Only a last line that reads
SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed
is on the list `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `ovelta.spice` is the top |
| rtl/ | the control logic, `ovelta_ctrl.sv` |
| benches/ | ngspice decks, one a row; `codes.tcl` (output codes to level errors, setup and hold), `taps.tcl` (tap check), `cputime.tcl` (CPU a cycle) and `wavetable.tcl`, which they share; `study/`, the OTA candidate decks |
| tests/ | the logic's self-checking testbench, the tests of the Tcl measurements and of the FIR ratio bench, and the planted fault |
| crossings/ | the configuration of `make crossings`, outside CI |
| layout/ | the Magic scripts of the OTA and the FIR bank, and `png.py`, which draws their pictures |
| signoff/ | the locked limits, the configurations (the converter, the OTA and the FIR bank drawn alone) and the pending list |
| doc/ | design review, design failures, crossings, pictures of the layouts |
