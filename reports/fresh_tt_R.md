# Fresh tt view, R cells

Written by `ubage report fresh` from the `signoff run signoff/ubage.toml` of `make test` at commit 6d2a51f. Every table was characterised by `ubage build` in ngspice on the kit's extracted netlists, and signoff simulated the same netlists again.

The signoff verdict of that run was OPEN, and its reference items were: tt/plain pass.

## Cells

| cell | arcs items passed | failed | worst table error against ngspice's slowest side state | kit entries | kit median error | least delay |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 41 | 0 | 2.54 % (slew/B2-Y/rise/between) | 784 | 2.50 % | 7.82 ps (B2-Y cell_fall, entry 0 0) |
| OAI21xp5_ASAP7_75t_R | 32 | 0 | 2.42 % (slew/A1-Y/fall/between) | 588 | 2.63 % | 6.62 ps (B-Y cell_rise, entry 0 0) |
| MAJIxp5_ASAP7_75t_R | 31 | 0 | 11.57 % (slew/A-Y/rise) | 588 | 2.76 % | 8.88 ps (A-Y cell_fall, entry 0 0) |
| XNOR2xp5_ASAP7_75t_R | 39 | 0 | 2.45 % (slew/B-Y@!A/rise/between) | 784 | 2.87 % | 8.67 ps (B-Y@!A cell_fall, entry 0 0) |
| NAND3xp33_ASAP7_75t_R | 32 | 0 | 2.66 % (slew/C-Y/rise/between) | 588 | 3.12 % | 7.66 ps (A-Y cell_rise, entry 0 0) |
| BUFx8_ASAP7_75t_R | 13 | 0 | 0.82 % (slew/A-Y/fall) | 196 | 2.69 % | 23.60 ps (A-Y cell_rise, entry 0 0) |
| INVx1_ASAP7_75t_R | 13 | 0 | 2.45 % (slew/A-Y/fall/between) | 196 | 2.65 % | 6.03 ps (A-Y cell_fall, entry 0 0) |
| NAND2xp5_ASAP7_75t_R | 22 | 0 | 2.84 % (slew/A-Y/rise/between) | 392 | 2.90 % | 6.93 ps (B-Y cell_fall, entry 0 0) |

The kit median error of the library is 2.75 % over 4116 delay and slew entries (signoff's figure `kit_median_error_tt_plain_pct`; bound 10 % for extracted netlists). Our own median of signoff's `models/reference.tt.csv` is 2.75 %. The least delay is the smallest `cell_rise` or `cell_fall` entry, with its slew and load indices counted from 0.

## Build time

| run | workers | ngspice runs started | from the cache | ngspice CPU time | wall time |
|---|---|---|---|---|---|
| first (cold) | 2 | 265 | 0 | 386.7 s | 196.2 s |
| rerun (warm) | 2 | 0 | 265 | 0.0 s | 2.3 s |

A delay run sweeps the seven loads of one arc, side state and slew, and gives the rise and fall tables of one row. The mean CPU time per ngspice run of the first build, truth-table and capacitance runs included, is 1.46 s, so one arc and side state (both 7 x 7 tables, seven runs) costs about 10.2 s on one worker against the budget of 5 s.

The first build is cold only where `build/cache` was empty, which the started and cached counts show. Capacitance, leakage and internal energy are written so that signoff's rough comparisons have true figures, and they are not the subject of this study.
