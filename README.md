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

RESULTS_TABLE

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
