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

The figures below come from one run of `.ci/run` on a clean clone of the
tree of 2026-12-22 (commit 37697b8), whose `signoff run signoff/ovelta.toml`
took 78 minutes on 8 cores; where the report gives a row only as its worst
value and range, the value at each corner is read from the same run's
folders. All are on the schematic: every analog block is transistors with
junction areas and estimated wire loads, the logic is the RTL through
d_cosim, and no layout is extracted yet, so rows that the specification
states on the extracted core are schematic figures. The model, the logic
bench and the flow are not built yet.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_tt, worst level error (five levels, 12 cycles a level, 8 averaged) | <= 1% of span | 0.234% | | | met (schematic) |
| function, worst end error (+-0.89 V, 16 cycles each, 12 averaged) | <= 1% | 0.229% | 0.292% | 0.490% | met (schematic) |
| dc_mean, 100-cycle mean at +0.5 V, mismatch seeds 1 and 2 | <= 1% | 0%, 0.031% | 0%, 0% | 0.031%, 0.094% | met (schematic) |
| power, analog supply plus reference | <= 12 uW | 8.29 uW | | | met (schematic) |
| power stretch | <= 7 uW | 8.29 uW | | | missed, stretch |
| conversion_time, sampling edge to residue switch settled | <= 300 ns | | 229.5 ns | | met (schematic) |
| copy_error, residues to +-(0.5 LSB + 12 mV), both orders | <= 3% | 4.78% | 13.29% | 4.45% | open (signoff/pending) |
| ota_pm, copy configuration | >= 60 deg | 90.4 | 92.8 | 90.1 | met (schematic) |
| ota_cm_pm, CMFB loop in copy | >= 45 deg | 121.6 | 118.3 | 125.0 | met (schematic) |
| ota_reset_pm, worse reset configuration | >= 45 deg | 74.7 | 73.2 | 53.3 | met (schematic) |
| bias_startup, to 98% of the running current | <= 20 us | 9.61 us | 10.97 us | 9.57 us | met (schematic) |
| switch_order, smallest margin of the ordered switch edges (project row) | >= 0 ns | 0.069 ns | 0.121 ns | 0.040 ns | met (schematic) |
| tap_check, top-node step against c1 r[n-1] - c2 r[n-2] (project row) | <= 4% | 9.50% | 14.94% | 6.24% | open (signoff/pending) |
| comp_offset_sigma, 12 mismatch seeds (project row) | <= 4 mV | 2.64 mV | | | met (schematic) |
| comp_offset, every seed (project row) | <= 12 mV | 6.20 mV | | | met (schematic) |
| dvalid_setup, dout to dvalid (project row) | >= 245 ns | 250.1 ns | | | met (schematic) |
| sndr, model_agreement, logic and flow rows | | | | | not built yet |

The loaded open-loop gain of the OTA (ota_loop, same run) is 57.0, 58.3 and
55.1 dB at tt, slow and fast. The copy bench splits its error into a static
part (1.9% tt, 2.5% slow, 4.2% fast), a settling part (2.8%, 10.7%, 0.5%)
and a hold part (at most 0.3%): at slow the OTA settles too slowly, at fast
its gain is too low. In the whole converter the tap check reads a copy part
of 9.9%, 15.2% and 6.6% and a sum part of at most 1.0%; at tt the worst
sums are the first ones after reset (conversions 3 and 4) and the later ones
err by at most 0.93% (taps at tt, run again on the same tree on
2026-12-22; the analysis and the attempts are in `doc/design_failures.md`).
ota_reset_pm is the margin of the virtual-ground path only, with the OTA's
internal flying level-shift path closed (row 28 of `doc/design_review.rst`,
listed as review_reset_loop). The planted fault
(the C2 halves' sum gates swapped) raises the tap error to 81 to 88%, but
it is listed as open because its row fails without it. The crossings of
the ranges are recorded in `doc/crossings.md`.

Power at tt by block, each from a named run of the same CI: the OTA draws
3.89 uA (4.66 uW, ota_loop), the comparator and its clock 1.01 uW (comp,
seed 1), the reference 1.21 uW (power); the remaining 1.42 uW of the
7.08 uW from the analog supply (power) is the bias, the drivers, the
sampler's and FIR's buffers and switch charge.

The whole-converter decks run with chgtol 1e-15 and reltol 1e-4, the
setting under which every run at every corner completes. The staircase run
costs 38.4 s of CPU a conversion cycle at tt (cpu_s_per_cycle, printed by
CI), against a budget of 6 s, and the runs at slow and fast about 1.3 times
that. CI took 78 minutes of wall time and 553 minutes of CPU (user 552 min,
sys 1.3 min of the clean-clone run), so a 2-core machine would need about
4.6 hours, beyond the 120-minute limit. The cost stands in
`signoff/pending` with its attempts in `doc/design_failures.md`.

## Running it

Run the converter at the typical corner (the five-level staircase of the
row function_tt):

    make sim-tt

Run the tests and the whole sign-off, as continuous integration does:

    bash .ci/run

`.ci/run` installs what is missing, builds the logic library that ngspice
loads (`make rtl`), runs the project's own tests (`make test`), prints
`signoff/pending` and runs `signoff run signoff/ovelta.toml` at every corner.
It ends with the staircase run's CPU a cycle and the CPU time of the run.

Two longer runs stay outside CI, and their results are recorded:

    make crossings     # each block's shortest bench at the crossings (doc/crossings.md)
    make ota-study     # the OTA candidate decks at slow and ff 85 C 1.08 V (doc/design_review.rst)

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
| tests/ | the logic's self-checking testbench, the tests of the Tcl measurements and the planted fault |
| crossings/ | the configuration of `make crossings`, outside CI |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures, crossings |
