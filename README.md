# Ovelta

Ovelta is a 5-bit asynchronous SAR ADC with second-order error-feedback noise
shaping for a sensor hub on IHP SG13G2: 1 MS/s, oversampling ratio 25 for a
20 kHz band, 66 dB SNDR aimed at, from at most 12 uW of analog supply and
reference power.

A plain SAR throws its conversion residue away; Ovelta keeps it. After the
last decision an OTA copies the residue, with the gain C_dac/C_F, onto the
FIR capacitors C1 and C2. At the next sampling edge, while the sampling gates
still hold the bottom plates on the input, C1 (the z^-1 tap) and the C2
written two cycles earlier (the z^-2 tap, ping-pong C2a/C2b) share charge
with the CDAC top nodes, so the quantizer sees x + c1 r[n-1] - c2 r[n-2] and
its error is shaped by NTF(z) = 1 - c1 z^-1 + c2 z^-2 (c1 = 2 c2 = 1.99).

```
 inp,inn --200R--> ovelta_sampler --+--> bottom plates <-- ovelta_drv <-- vref
                                    |        ovelta_cdac (2 x 32 units)
                                    |   top nodes tp,tn
                 ovelta_comp <------+------> ovelta_fir: top switch, C_F, C1,
                 (StrongARM)        |        C2a, C2b, write and sum switches
                      | valid       |             | virtual grounds, outputs
                 ovelta_sarclk      |        ovelta_ota (telescopic, split
                      |             |             | AC-coupled gates, CMFB)
                 rtl/ovelta_ctrl.sv (d_cosim)  ovelta_bias (constant gm)
                      |
                 dout[4:0], dvalid
```

Each block is one SPICE subcircuit under `cells/` (`ovelta.spice` is the
top), the control logic is `rtl/ovelta_ctrl.sv`, run inside ngspice through
d_cosim. The clock is 1 MHz and high for 250 ns, the tracking phase: the
input is sampled at the falling edge, and the conversion and the copy use
the rest of the low phase. A 50% duty clock shortens the copy by 250 ns and
fails copy_error. The sum is timed by the FIR itself (its sdone handshake),
so a conversion fires the comparator five times, once a bit.

## Results

All figures come from one run of `.ci/run` on a clean clone of commit
0e571f8 (2026-12-24), unless a row names another run. "Schematic" means the
converter ran on the cells' subcircuits (transistors with the fingers and
junctions as drawn, the logic as RTL through d_cosim); "extracted" means the
drawn cell's extraction. The converter's sign-off ended SIGNOFF OPEN: every
row below is met on the schematic, and what fails is on `signoff/pending`
(the model, logic and flow rows, not built yet).

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| function_tt, worst level error (five levels, 12 cycles a level) | <= 1% of span | 0.156% | | | schematic |
| function, worst end error (+-0.89 V, 16 cycles each) | <= 1% | 0.292% | 0.031% | 0.031% | schematic; with the first-cut OTA and FIR extracted, misses 1% at every corner, and at fast sdone is counted twice |
| dc_mean, 100-cycle mean at +0.5 V, mismatch samples 1 and 2 | <= 1% | 0.094%, 0.063% | 0.063%, 0.063% | 0.063%, 0.125% | schematic; with the first-cut OTA and FIR extracted, misses 1% at every corner, and at fast sdone is counted twice |
| power, analog supply plus reference | <= 12 uW | 9.21 uW | | | schematic; fails with the first-cut OTA and FIR extracted |
| power stretch | <= 7 uW | 9.21 uW (missed, stretch) | | | schematic; fails with the first-cut OTA and FIR extracted |
| conversion_time, sampling edge to residue settled | <= 300 ns | | 176.6 ns | | schematic |
| copy_error, residues to +-(0.5 LSB + 12 mV), both orders | <= 3% | 2.68% | 2.16% | 2.89% | schematic; fails with the first-cut OTA and FIR extracted, at every corner |
| copy_gain_seeds, g on mismatch samples 1 to 3 against nominal (project row) | within 1% | +0.12, +0.10, -0.11% | | | schematic |
| copy_offset_seeds, o on samples 1 to 3 (project row) | <= 4 mV | 0.22, 1.99, 0.22 mV | | | schematic |
| copy_gain_ref, nominal g against the bench's reference (project row) | within 0.1% | 0.000% | | | schematic |
| ota_pm, copy configuration | >= 60 deg | 90.5 | 94.7 | 90.0 | schematic |
| ota_cm_pm, CMFB loop in copy | >= 45 deg | 120.3 | 118.0 | 123.5 | schematic |
| ota_reset_pm, worse of whole loop and virtual-ground break | >= 45 deg | 61.2 | 81.8 | 57.3 | schematic |
| bias_startup, to 98% of the running current | <= 20 us | 9.61 us | 10.97 us | 9.57 us | schematic |
| switch_order, smallest margin of the ordered edges (project row) | >= 0 ns | 0.144 ns | 0.239 ns | 0.093 ns | schematic |
| tap_check, sum step against c1 r[n-1] - c2 r[n-2] (project row) | <= 4% | 2.29% | 1.69% | 2.38% | schematic |
| comp_offset_sigma, 12 mismatch samples (project row) | <= 4 mV | 2.52 mV | | | schematic |
| comp_offset, every sample (project row) | <= 12 mV | 4.88 mV | | | schematic |
| dvalid_setup, dout to dvalid (project row) | >= 245 ns | 250.1 ns | | | schematic |
| ota_gain, OTA alone on kit loads (`signoff/ovelta_ota.toml`, project row) | >= 54 dB | 44.7 dB | 45.3 dB | 43.9 dB | extracted first cut (open); 57.4 / 58.0 / 55.9 on the schematic |
| fir_ratio, C1/C_F and C2/C_F against the schematic (`signoff/ovelta_fir.toml`, project row) | <= 1% | 41.4% | 38.7% | 44.6% | extracted first cut (open) |
| sndr, model_agreement, logic and flow rows | | | | | not built yet |

The planted fault (the C2 halves' sum gates swapped) is caught: tap_check
reads 66.2 to 68.6% with it (faults, same run). On the samples the copy is
a line, held = 8 g r + o (`benches/copyfit.tcl`): the offset o of 2.0 mV
on sample 2 shifts the output's DC by o/8, 0.012% of the span, and puts
that sample's err_pct against 8 r at 4.27% (printed, not a row). The OTA
draws 4.49 uA at tt (ota_loop, same run); the staircase costs 16.9 s of
CPU and 2.69 million device evaluations a cycle at tt, against 6 s
(`signoff/pending`, cpu_per_cycle).

Notes on the figures:
- C_F is drawn 4.8% small, so that the OTA's finite gain and settling centre
  the copy gains of the three corners; C1 and C2 are scaled to keep the
  taps (`doc/design_failures.md`, 'Settling at slow: gm against the 4.5 uA
  budget').
- The code-count decks (dc, function, function_tt, power, timing) run with
  gear, reltol 1e-3, chgtol 1e-15 and a 1 ns step limit; the precision
  benches keep reltol 1e-4. The two settings can part on a long run: on
  commit 3d35c8a function_tt read 0.469% with it and 0.234% with the
  precise one (the loop took another path from the eleventh conversion).
- After power-up the OTA's floating gates take about five copies to settle;
  a logic reset leaves them alone. After a logic reset conversions 0 and 1
  find C1 and C2 marked empty and are not shaped; from conversion 2 the
  sums hold their taps (1.79% at tt for conversion 2, taps deck read from
  conversion 2 outside CI on commit 0e571f8). A clock stop at 85 C is not
  measured yet (`signoff/pending`, clock_stop).
- Runs outside CI: `make crossings` (each block's shortest bench at the
  crossings of the ranges, `doc/crossings.md`), `make ota-study` (the OTA
  candidates, `doc/design_review.rst`), `make copy-parts` (the copy
  error's static and settling parts).

## Running it

    make sim-tt        # the converter at typical: the five-level staircase
    make test          # the project's own tests (logic, measurements)
    bash .ci/run       # everything, as continuous integration does

`.ci/run` installs what is missing, builds the logic library that ngspice
loads (`make rtl`), draws the OTA and the FIR bank (`make layout`, Magic),
runs `make test`, prints `signoff/pending`, and runs `signoff run` on each
configuration in `signoff/` side by side: the converter (`ovelta.toml`),
and the OTA and the FIR bank drawn alone (`ovelta_ota.toml`,
`ovelta_fir.toml`). It ends with the staircase run's cost a cycle (CPU
seconds and device evaluations) and the run's CPU time. The run above took
43 minutes of wall time and 280 minutes of CPU (user 279.3, sys 0.9) on 8
cores; the converter's sign-off 2,188 s of it, the OTA's and the FIR's 17
and 18 s. On 2 cores it would take at least 140 minutes, past CI's 120
(`signoff/pending`, cpu_per_cycle).

## Sign-off

The project needs the `signoff` command (`signoff help`), which runs the
benches under `benches/` at the corners of `signoff/ovelta.limits.toml` and
holds each figure to the specification. Only a last line that reads SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
list `signoff/pending`, which CI prints with its reasons.

## Layout

The OTA and the FIR bank are drawn by Magic Tcl scripts from the kit's
device generators (`layout/ovelta_ota.tcl`, `layout/ovelta_fir.tcl`;
`make layout` writes build/layout/*.gds, `make layout-png` the pictures
below). Each is signed off alone, kind analog: `signoff/ovelta_ota.toml`
(DRC, LVS, extraction; the OTA alone on kit loads in `ota_alone`, with its
output-to-gate and gate-to-gate capacitances printed by `ota_caps` under
`signoff sim`) and `signoff/ovelta_fir.toml` (DRC, LVS, extraction; the
capacitor ratios in `fir_ratios`). Both are first cuts and pass DRC and
LVS, but they wire every net on its own Metal3 track in channels, so
their extracted rows are open (`signoff/pending`) and the converter's
sign-off runs on the schematics (Results says which rows the first cuts
fail). From the sign-off reports of the CI run above: the OTA 8,973 um^2 with
876 fF of extracted wiring, loaded gain 44.7 / 45.3 / 43.9 dB extracted
(tt / slow / fast). The output-to-gate budget (own side minus other side
at most 0.3 fF a gate beyond the schematic's) is far off: `signoff sim
signoff/ovelta_ota.toml ota_caps --corner tt` on commit 0e571f8 reads
outp onto its own NMOS gate 7.89 fF and onto the other side's 0.11 fF
(own minus other 7.78 fF extracted, 0.13 fF on the schematic), outn 1.65
and 5.73 fF, and 25.8 fF between the PMOS gates (13.6 fF on the
schematic, through the shared tail). The FIR bank 28,445 um^2 with 3,198 fF of
wiring, C1/C_F and C2/C_F 41.4 / 38.7 / 44.6% off. The redraw along the signal
(architecture: plates, per-node wiring budgets, column order, OTA 2,500
and FIR 6,000 um^2) has begun with the FIR's capacitor array
(`layout/ovelta_fir_new.tcl`, not yet built by `make layout`;
`doc/design_failures.md`, 'Plate-to-plate coupling on the redrawn FIR
columns').

![OTA layout](doc/ovelta_ota_layout.png) ![FIR layout](doc/ovelta_fir_layout.png)

## Repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the control logic, `ovelta_ctrl.sv` |
| benches/ | ngspice decks, one a bench; Tcl measurements: `codes.tcl` (codes to level errors, setup and hold), `taps.tcl` (tap check), `copyfit.tcl` (the copy as a line on each sample), `cputime.tcl` (CPU a cycle), `wavetable.tcl`; `study/`, the OTA candidate decks |
| tests/ | the logic's self-checking testbench, the tests of the Tcl measurements and of the FIR ratio bench, the planted fault |
| layout/ | the Magic scripts of the OTA and the FIR bank, and `png.py`, which draws their pictures |
| signoff/ | the locked limits, the configurations and the pending list |
| crossings/ | the configuration of `make crossings` |
| doc/ | design review, design failures, crossings, pictures of the layouts |
