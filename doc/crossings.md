# Crossings

The corners of the sign-off put slow transistors with cold temperature, low
supply and slow passives, and fast transistors with hot temperature, high
supply and fast passives. The specification's ranges also allow the
crossings below, which you run outside CI with `make crossings`
(configuration `crossings/ovelta_crossings.toml`, each block's shortest
bench, schematic). ss_cold is the same point as the slow corner of the
sign-off. Every figure below comes from one `make crossings` run on commit
3e74663 (2026-12-23), which runs each bench at each crossing with
`signoff sim crossings/ovelta_crossings.toml BENCH --corner C`; all 20 runs
completed. An earlier `make crossings` on commit 667ec0d lost ota_loop at
ss_bcs (no operating point, gmin and source stepping failed); commit
3e74663 removed the bench's nodesets, which had led the Newton solve astray
there (doc/design_failures.md, 'ota_loop operating point at ss with bcs
passives').

On commit 3e74663 the copy bench printed static_pct and settle_pct itself;
`make crossings` now takes them from the copy_parts bench
(`benches/copy_parts.sp`), which runs the copy bench's normal run and its
long-cycle run outside CI.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Results

| bench, figure | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| copy, err_pct | <= 3% | 2.21% | 1.88% | 1.53% | 1.65% |
| copy, static_pct (C_F trim included) | | 3.18% | 1.93% | 3.26% | 1.96% |
| copy, settle_pct | | 4.66% | 0.28% | 1.88% | 0.61% |
| ota_loop, pm_deg | >= 60 | 93.2 | 90.7 | 95.2 | 90.2 |
| ota_loop, cm_pm_deg | >= 45 | 119.0 | 124.0 | 125.2 | 119.4 |
| ota_loop, reset_pm_deg (worse of whole loop and virtual-ground break) | >= 45 | 77.8 | 60.9 | 84.2 | 59.1 |
| ota_loop, reset_cm_pm_deg | | 82.6 | 69.5 | 86.4 | 68.7 |
| ota_loop, a_db | | 58.0 | 54.2 | 57.0 | 55.6 |
| ota_loop, i_ota_ua | | 2.80 | 6.31 | 3.47 | 5.92 |
| comp, t_decide_ns | < 5 | 1.36 | 0.82 | 1.34 | 0.64 |
| comp, offset_mv (nominal) | | 0.42 | 0.48 | 0.40 | 0.54 |
| comp, p_uw (comparator and clock) | | 0.74 | 1.06 | 0.73 | 1.47 |
| order, margin_ns | >= 0 | 0.122 | 0.063 | 0.121 | 0.040 |
| startup, t_settle_us | <= 20 | 10.97 | 9.59 | 11.05 | 9.53 |
| startup, reference current | | 187 nA | 375 nA | 229 nA | 355 nA |
| startup, vcm | | 0.519 V | 0.472 V | 0.542 V | 0.447 V |

Every block works at every crossing and every figure with a limit is met.
The copy's settling part is largest at ss_cold (4.7%), where the OTA's gm
falls with the bias current; the ss_bcs case settles faster because the
fast capacitors lighten the copy load and the low-resistance bias gives
more current. The reset loop's margin is smallest at ff_wcs (59.1 deg, the
whole loop without the top node), and the switch-order margin is smallest
there too (0.040 ns, the top switch open before the sum gates close at the
sampling edge). The comparator decides 40 to 80 ps slower than on the tree
of commit 1078818; commit bc99794 changed its outputs (validb exported,
with 1 fF of wiring on it), and the difference was not traced further.
No crossing misses a limit, so none is added as a row.
