# Kit comparison of the tt view, R cells

Written by `ubage report kit` at commit {stamp} from the signoff run in `{run}/signoff`, with the command

    ubage report kit --signoff {run}/signoff --liberty {cases}/kit_senses.lib --first {run}/first.json --rerun {run}/rerun.json --flavour R --out {run}/kit_tt_R.md --plots {run}/plots

Each entry of signoff's `models/reference.tt.csv` is one value of a delay or slew table of `{cases}/kit_senses.lib` next to the same entry of the kit's Liberty, and its error is |own - kit| / |kit| in percent. The signoff verdict of that run was OPEN.

## Library median

| figure | value |
|---|---|
| entries | 10 |
| median, our count | 3.750000 % |
| median, signoff's `kit_median_error_tt_plain_pct` | 3.750000 % |
| bound for extracted netlists | 10 % |

The two medians differ by 0.0e0 percentage points, within the 1e-6 allowed. The library median is within the bound of 10 %, so the bound holds.

## Error by arc class

An entry's class is its quantity (delay from `cell_rise` and `cell_fall`, slew from `rise_transition` and `fall_transition`), its output edge and the sense of its arc in our Liberty. An arc is inverting for `negative_unate`, non-inverting for `positive_unate`, and non-unate where the input pin's timing groups to the output carry both senses. Every bin holds its lower edge and not its upper one (an error of exactly 2 % is counted from 2 to 5 %).

| quantity | output edge | sense | 0 to 1 % | 1 to 2 % | 2 to 5 % | 5 to 10 % | 10 to 25 % | 25 % and over | entries | median |
|---|---|---|---|---|---|---|---|---|---|---|
| delay | rise | inverting | 1 | 1 | 1 | 0 | 0 | 0 | 3 | 1.00 % |
| delay | rise | non-inverting | 0 | 0 | 1 | 0 | 1 | 0 | 2 | 7.00 % |
| delay | rise | non-unate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| delay | fall | inverting | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 8.00 % |
| delay | fall | non-inverting | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| delay | fall | non-unate | 1 | 0 | 0 | 1 | 0 | 0 | 2 | 3.10 % |
| slew | rise | inverting | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 30.00 % |
| slew | rise | non-inverting | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| slew | rise | non-unate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| slew | fall | inverting | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| slew | fall | non-inverting | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 4.50 % |
| slew | fall | non-unate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | none |
| library | | | 2 | 1 | 3 | 2 | 1 | 1 | 10 | 3.75 % |

Each class with entries has a bar plot of the same bins:

- `{run}/plots/kit_tt_R_delay_rise_inverting.svg`
- `{run}/plots/kit_tt_R_delay_rise_non_inverting.svg`
- `{run}/plots/kit_tt_R_delay_fall_inverting.svg`
- `{run}/plots/kit_tt_R_delay_fall_non_unate.svg`
- `{run}/plots/kit_tt_R_slew_rise_inverting.svg`
- `{run}/plots/kit_tt_R_slew_fall_non_inverting.svg`

## Arcs verdict per cell

The table counts signoff's arcs items (delay, slew, leakage and energy, and no capacitance, whose definition the configuration states) of each cell, next to the cell's kit entries. Signoff's arcs check as a whole was pass.

| cell | arcs items passed | failed | kit entries | kit median error |
|---|---|---|---|---|
| INVx1_test | 1 | 1 | 5 | 3.00 % |
| BUFx2_test | 1 | 1 | 3 | 4.50 % |
| XNOR2_test | 1 | 1 | 2 | 3.10 % |

## Build time

| run | workers | ngspice runs started | from the cache | ngspice CPU time | delay runs started | their CPU time | wall time |
|---|---|---|---|---|---|---|---|
| first (cold) | 2 | 12 | 0 | 42.0 s | 6 | 18.0 s | 12.5 s |
| rerun (warm) | 2 | 0 | 12 | 0.0 s | 0 | 0.0 s | 0.5 s |

The first build is cold only where `build/cache` was empty, which the started and cached counts show.
