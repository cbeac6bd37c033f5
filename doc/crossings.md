# Crossings

The corners of the sign-off put slow transistors with cold temperature, low
supply and slow passives, and fast transistors with hot temperature, high
supply and fast passives. The specification's ranges also allow the
crossings below, which you run outside CI with `make crossings`
(configuration `crossings/ovelta_crossings.toml`, each block's shortest
bench, schematic). The figures come from one such run on the tree of
2026-12-22 with the second-cut OTA; ss_cold is the same point as the slow
corner of the sign-off.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Results

| bench, figure | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| copy, err_pct | <= 3% | 13.3% | 5.23% | 7.16% | 6.66% |
| copy, static_pct | | 2.53% | 4.32% | 2.43% | 4.82% |
| copy, settle_pct | | 10.7% | 1.19% | 4.72% | 2.40% |
| ota_loop, pm_deg | >= 60 | 92.8 | 90.7 | 94.7 | 90.2 |
| ota_loop, cm_pm_deg | >= 45 | 118.3 | 124.1 | 124.4 | 119.5 |
| ota_loop, reset_pm_deg | >= 45 | 73.2 | 69.6 | 56.7 | 57.3 |
| ota_loop, a_db | | 58.3 | 54.2 | 57.3 | 55.5 |
| ota_loop, i_ota_ua | | 2.37 | 5.71 | 2.94 | 5.35 |
| comp, t_decide_ns | < 5 | 1.24 | 0.69 | 1.22 | 0.54 |
| comp, offset_mv (nominal) | | 0.42 | 0.54 | 0.42 | 0.60 |
| comp, p_uw (comparator and clock) | | 0.63 | 0.90 | 0.63 | 1.30 |
| order, margin_ns | >= 0 | 0.121 | 0.063 | 0.121 | 0.039 |
| startup, t_settle_us | <= 20 | 10.97 | 9.59 | 11.05 | 9.53 |
| startup, reference current | | 187 nA | 375 nA | 229 nA | 355 nA |
| startup, vcm | | 0.519 V | 0.472 V | 0.542 V | 0.447 V |

Every block works at every crossing. The copy error misses 3% at each of
them, as it does at the sign-off corners, and stands in `signoff/pending`
(row copy_error) with the attempts in `doc/design_failures.md`: at ss_cold
and ss_bcs settling sets it (the OTA's gm falls with the bias current), at
ff_hot_low and ff_wcs the static part of about 54 dB of gain. The ss_bcs
case settles faster than ss_cold because the fast capacitors lighten the
copy load and the low-resistance bias gives more current. No other
crossing misses a limit, so none is added as a row.
