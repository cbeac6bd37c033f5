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
                 ovelta_sarclk      |        ovelta_ota (current reuse, SC CMFB)
                      |             |             | ibn, vcm
                 rtl/ovelta_ctrl.sv (d_cosim)  ovelta_bias (constant gm)
                      |
                 dout[4:0], dvalid
```

## Results

The figures below come from one run of `signoff run signoff/ovelta.toml`
(the CI run of 2026-12-22, 39 minutes on 8 cores); where that report gives a
row only as its worst value and range, the value at each corner, and the
copy bench's split, come from `signoff sim signoff/ovelta.toml BENCH --corner
C` of the same decks. All are on the schematic: every
analog block is transistors with junction areas and estimated wire loads, the
logic is the RTL through d_cosim, and no layout is extracted yet. Rows that
the specification states on the extracted core are therefore schematic
figures. The model, the logic bench and the flow are not built yet.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| function_tt, worst level error (five-level staircase, 20 cycles a level) | <= 1% of span | 0.156% | | | met (schematic) |
| function, worst end error (+-0.89 V, 30 cycles each) | <= 1% | 0.099% | stops | 0.099% | open: transient stops at 24.3 us at slow |
| dc_mean, 100-cycle mean at +0.5 V, two mismatch seeds | <= 1% | 0.0625%, 0% | stops | stops | open: transient stops at slow and fast |
| power, analog supply plus reference | <= 12 uW | 11.93 uW | | | met (schematic) |
| power stretch | <= 7 uW | 11.93 uW | | | missed, stretch |
| conversion_time, sampling edge to residue switch settled | <= 300 ns | | 204.4 ns | | met (schematic) |
| copy_error, residues +-0.25 and +-0.5 LSB | <= 3% | 15.2% | 19.6% | 18.5% | open: OTA gain 35 to 39 dB |
| ota_pm, copy configuration | >= 60 deg | 102.3 | 135.3 | 103.0 | met (schematic) |
| ota_cm_pm, CMFB loop in copy | >= 45 deg | 101.0 | 113.4 | 96.1 | met (schematic) |
| ota_reset_pm, worse reset configuration | >= 45 deg | 75.5 | 81.1 | 75.7 | met (schematic) |
| bias_startup, to 98% of the running current | <= 20 us | 9.61 us | 10.97 us | 9.57 us | met (schematic) |
| sndr, model_agreement, logic and flow rows | | | | | not built yet |

The copy bench splits its tt error into a static part of 14.7% (the OTA's
finite gain), a settling part of 0.3% and a hold part of 0.3%; residues of
+-(0.5 LSB + 20 mV) give 15.5%. The group capacitances of the first three
mismatch seeds of the CDAC are printed by `make cdac-draws` (sigma of a unit
about 0.2%).

A whole-converter deck costs about 19 s of CPU a conversion cycle (function_tt
at tt: 101.5 cycles in 32 minutes of a single-threaded ngspice run), against a
budget of 6 s; the whole sign-off run took 39 minutes on 8 cores. Both stand
in `signoff/pending`, and the attempts are in `doc/design_failures.md`.

## Running it

Run the converter at the typical corner (the five-level staircase of the
row function_tt):

    make sim-tt

Run the tests and the whole sign-off, as continuous integration does:

    bash .ci/run

`.ci/run` installs what is missing, builds the logic library that ngspice
loads (`make rtl`), runs the project's own tests (`make test`), prints
`signoff/pending` and runs `signoff run signoff/ovelta.toml` at every corner.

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
| benches/ | ngspice decks, one a row, and `codes.tcl`, which turns output codes into level errors |
| tests/ | the logic's self-checking testbench and the tests of `codes.tcl` |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures |
