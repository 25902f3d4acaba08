# Kit comparison of the tt view, R cells

Written by `ubage report kit` at commit 6d2a51f from the signoff run in `build/signoff/ubage`, with the command

    ubage report kit --signoff build/signoff/ubage --liberty build/lib/tt/ubage_asap7_R_tt.lib --first build/reports/first.json --rerun build/reports/rerun.json --flavour R --out reports/kit_tt_R.md --plots build/reports

Each entry of signoff's `models/reference.tt.csv` is one value of a delay or slew table of `build/lib/tt/ubage_asap7_R_tt.lib` next to the same entry of the kit's Liberty, and its error is |own - kit| / |kit| in percent. The signoff verdict of that run was OPEN.

## Library median

| figure | value |
|---|---|
| entries | 4116 |
| median, our count | 2.752450 % |
| median, signoff's `kit_median_error_tt_plain_pct` | 2.752450 % |
| bound for extracted netlists | 10 % |

The two medians differ by 3.1e-15 percentage points, within the 1e-6 allowed. The library median is within the bound of 10 %, so the bound holds.

## Error by arc class

An entry's class is its quantity (delay from `cell_rise` and `cell_fall`, slew from `rise_transition` and `fall_transition`), its output edge and the sense of its arc in our Liberty. An arc is inverting for `negative_unate`, non-inverting for `positive_unate`, and non-unate where the input pin's timing groups to the output carry both senses. Every bin holds its lower edge and not its upper one (an error of exactly 2 % is counted from 2 to 5 %).

| quantity | output edge | sense | 0 to 1 % | 1 to 2 % | 2 to 5 % | 5 to 10 % | 10 to 25 % | 25 % and over | entries | median |
|---|---|---|---|---|---|---|---|---|---|---|
| delay | rise | inverting | 185 | 194 | 368 | 37 | 0 | 0 | 784 | 2.05 % |
| delay | rise | non-inverting | 6 | 6 | 28 | 8 | 1 | 0 | 49 | 2.76 % |
| delay | rise | non-unate | 25 | 42 | 89 | 23 | 17 | 0 | 196 | 2.88 % |
| delay | fall | inverting | 71 | 76 | 313 | 227 | 95 | 2 | 784 | 4.58 % |
| delay | fall | non-inverting | 6 | 11 | 32 | 0 | 0 | 0 | 49 | 3.27 % |
| delay | fall | non-unate | 11 | 12 | 112 | 45 | 15 | 1 | 196 | 4.24 % |
| slew | rise | inverting | 107 | 173 | 330 | 142 | 32 | 0 | 784 | 2.18 % |
| slew | rise | non-inverting | 5 | 27 | 16 | 1 | 0 | 0 | 49 | 1.93 % |
| slew | rise | non-unate | 39 | 55 | 93 | 9 | 0 | 0 | 196 | 2.04 % |
| slew | fall | inverting | 88 | 103 | 480 | 99 | 14 | 0 | 784 | 3.66 % |
| slew | fall | non-inverting | 3 | 6 | 38 | 2 | 0 | 0 | 49 | 3.47 % |
| slew | fall | non-unate | 26 | 22 | 148 | 0 | 0 | 0 | 196 | 3.64 % |
| library | | | 572 | 727 | 2047 | 593 | 174 | 3 | 4116 | 2.75 % |

Each class with entries has a bar plot of the same bins:

- `build/reports/kit_tt_R_delay_rise_inverting.svg`
- `build/reports/kit_tt_R_delay_rise_non_inverting.svg`
- `build/reports/kit_tt_R_delay_rise_non_unate.svg`
- `build/reports/kit_tt_R_delay_fall_inverting.svg`
- `build/reports/kit_tt_R_delay_fall_non_inverting.svg`
- `build/reports/kit_tt_R_delay_fall_non_unate.svg`
- `build/reports/kit_tt_R_slew_rise_inverting.svg`
- `build/reports/kit_tt_R_slew_rise_non_inverting.svg`
- `build/reports/kit_tt_R_slew_rise_non_unate.svg`
- `build/reports/kit_tt_R_slew_fall_inverting.svg`
- `build/reports/kit_tt_R_slew_fall_non_inverting.svg`
- `build/reports/kit_tt_R_slew_fall_non_unate.svg`

## Arcs verdict per cell

The table counts signoff's arcs items (delay, slew, capacitance, leakage and energy) of each cell, next to the cell's kit entries. Signoff's arcs check as a whole was pass.

| cell | arcs items passed | failed | kit entries | kit median error |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 41 | 0 | 784 | 2.50 % |
| OAI21xp5_ASAP7_75t_R | 32 | 0 | 588 | 2.63 % |
| MAJIxp5_ASAP7_75t_R | 31 | 0 | 588 | 2.76 % |
| XNOR2xp5_ASAP7_75t_R | 39 | 0 | 784 | 2.87 % |
| NAND3xp33_ASAP7_75t_R | 32 | 0 | 588 | 3.12 % |
| BUFx8_ASAP7_75t_R | 13 | 0 | 196 | 2.69 % |
| INVx1_ASAP7_75t_R | 13 | 0 | 196 | 2.65 % |
| NAND2xp5_ASAP7_75t_R | 22 | 0 | 392 | 2.90 % |

## Build time

| run | workers | ngspice runs started | from the cache | ngspice CPU time | wall time |
|---|---|---|---|---|---|
| first (cold) | 2 | 265 | 0 | 386.7 s | 196.2 s |
| rerun (warm) | 2 | 0 | 265 | 0.0 s | 2.3 s |

The first build is cold only where `build/cache` was empty, which the started and cached counts show.
