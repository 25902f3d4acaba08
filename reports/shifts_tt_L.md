# Device shifts of the L cells

The coefficient set in `aging/coefficients.toml` and the workload in `aging/workload.toml` are assumed, because there is no aging data for ASAP7 and no use profile of the macro. Every cell is aged under the same workload. The first input of its port list is a square wave at 1 GHz and each further input runs at half the frequency of the one before, so one period of the slowest input visits every input vector. Edges have a table slew of 40 ps, the supply is 0.7 V, the temperature is 25 °C and the age is 10 years. The output is loaded by the rule `grid middle`, the middle point of the cell's own load grid, which gives 2.88 fF for AOI22xp5_ASAP7_75t_L, OAI21xp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L, XNOR2xp5_ASAP7_75t_L, NAND3xp33_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L; 46.08 fF for BUFx8_ASAP7_75t_L, and 5.76 fF for INVx1_ASAP7_75t_L.

The figures come from one cold run of `ubage age` at commit ddd3039 on 2 workers and its warm rerun, the shift tables in `build/shifts`, the numpy check `scripts/recompute_shifts.py cells` (`build/reports/recompute_cells.json`) and the faults check of `signoff run` (`build/signoff/ubage/report.json`). This report is written by

    ubage report shifts --flavour L --shifts build/shifts --run build/reports/age.json --rerun build/reports/age_rerun.json --recompute build/reports/recompute_cells.json --signoff build/signoff/ubage/report.json --config signoff/ubage.toml --workload aging/workload.toml --out reports/shifts_tt_L.md

## Reference view

In the reference view (`tt_eol_step`) each device's shift is the sum of its interface-trap and oxide-trap BTI terms, each after recovery (the DC value times the device's recovery factor), and its HCI term. The table gives the largest of each term over the cell's devices, with the device that has it, and the range of the BTI duty of the last step's stress transient.

| cell | devices | stress load | interface traps | oxide traps | HCI | duty |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | 8 | 2.88 fF | 15.099 mV N5 (M5) | 9.383 mV N5 (M5) | 0.158 mV N1 (M1) | 31.505 % to 50.997 % |
| OAI21xp5_ASAP7_75t_L | 6 | 2.88 fF | 15.163 mV N5 (M5) | 9.402 mV N5 (M5) | 0.284 mV N0 (M0) | 25.204 % to 50.993 % |
| MAJIxp5_ASAP7_75t_L | 10 | 2.88 fF | 15.112 mV N6 (M6) | 9.389 mV N6 (M6) | 0.337 mV N3 (M3) | 37.368 % to 51.043 % |
| XNOR2xp5_ASAP7_75t_L | 10 | 2.88 fF | 15.102 mV N6 (M6) | 9.387 mV N6 (M6) | 0.385 mV N9 (M9) | 25.107 % to 50.986 % |
| NAND3xp33_ASAP7_75t_L | 6 | 2.88 fF | 15.167 mV N5 (M5) | 9.405 mV N5 (M5) | 0.174 mV N0 (M0) | 12.702 % to 50.993 % |
| BUFx8_ASAP7_75t_L | 20 | 46.08 fF | 14.911 mV N10 (M10) | 9.288 mV N11 (M11) | 2.001 mV N8 (M8) | 50.172 % to 50.979 % |
| INVx1_ASAP7_75t_L | 2 | 5.76 fF | 14.838 mV N1 (M1) | 9.233 mV N1 (M1) | 2.034 mV N0 (M0) | 50.628 % to 50.973 % |
| NAND2xp5_ASAP7_75t_L | 4 | 2.88 fF | 15.092 mV N3 (M3) | 9.372 mV N3 (M3) | 0.169 mV N2 (M2) | 25.607 % to 50.986 % |

## Methods against the reference

Each shift is the largest over the cell's devices in its view: one-shot (`tt_eol_vth`), stepped (`tt_eol_step`) and method 3 (`tt_eol_dc`). The ratio is the stepped shift of the device with the largest stepped shift over its own one-shot shift. Method 2 (`tt_eol_ids`) writes `ids0mult` and not a shift, so its least value is given. The last column is the worst difference between a shift that `ubage` wrote and the one numpy recomputed, over the four views, with the view and device.

| cell | one-shot | stepped | stepped / one-shot | method 3 | least `ids0mult` | numpy difference |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | 25.410 mV N5 (M5) | 24.484 mV N5 (M5) | 96.358 % | 38.624 mV N6 (M6) | 0.938720 N5 (M5) | -2.6e-8 % (-4.7e-9 mV) in tt_eol_dc at N1 |
| OAI21xp5_ASAP7_75t_L | 25.626 mV N5 (M5) | 24.698 mV N5 (M5) | 96.378 % | 38.686 mV N5 (M5) | 0.938186 N5 (M5) | +3.4e-8 % (+4.1e-9 mV) in tt_eol_vth at N2 |
| MAJIxp5_ASAP7_75t_L | 25.429 mV N6 (M6) | 24.503 mV N6 (M6) | 96.361 % | 38.612 mV N9 (M9) | 0.938674 N6 (M6) | +3.9e-8 % (+4.6e-9 mV) in tt_eol_vth at N1 |
| XNOR2xp5_ASAP7_75t_L | 25.477 mV N6 (M6) | 24.536 mV N6 (M6) | 96.308 % | 38.943 mV N9 (M9) | 0.938554 N6 (M6) | -4.2e-8 % (-5.0e-9 mV) in tt_eol_step at N4 |
| NAND3xp33_ASAP7_75t_L | 25.588 mV N5 (M5) | 24.662 mV N5 (M5) | 96.380 % | 38.642 mV N3 (M3) | 0.938280 N5 (M5) | +2.4e-8 % (+4.5e-9 mV) in tt_eol_dc at N0 |
| BUFx8_ASAP7_75t_L | 25.624 mV N18 (M18) | 24.701 mV N18 (M18) | 96.399 % | 39.110 mV N18 (M18) | 0.938191 N18 (M18) | +3.8e-8 % (+4.7e-9 mV) in tt_eol_step at N0 |
| INVx1_ASAP7_75t_L | 25.551 mV N1 (M1) | 24.607 mV N1 (M1) | 96.304 % | 39.092 mV N1 (M1) | 0.938371 N1 (M1) | -1.8e-8 % (-2.5e-9 mV) in tt_eol_vth at N0 |
| NAND2xp5_ASAP7_75t_L | 25.564 mV N3 (M3) | 24.633 mV N3 (M3) | 96.358 % | 38.722 mV N3 (M3) | 0.938339 N3 (M3) | -4.0e-8 % (-4.6e-9 mV) in tt_eol_step at N0 |

The numpy check passed on every cell. Besides the shift tables it read 80 aged and step netlists of these cells, and the knob of every device in them agreed with its recomputed value.

## Faults

Each `[[fault]]` of `signoff/ubage.toml` is a patch with a deliberate bug. Signoff applies it to a copy of the project, runs the fault's build and command there, and records a passing item when the command fails and prints what `says` names, so a passing item means that the fault was caught.

| fault | patch | caught | must print | signoff's item |
|---|---|---|---|---|
| nbti_on_nmos | `tests/faults/nbti_on_nmos.patch` | yes | NAND3xp33_ASAP7_75t_R N3 (M3, pmos_rvt) tt_eol_vth | nbti_on_nmos: the command exited with 1 and printed 'NAND3xp33_ASAP7_75t_R N3 (M3, pmos_rvt) tt_eol_vth' |
| duty_sign | `tests/faults/duty_sign.patch` | yes | AOI22xp5_ASAP7_75t_R N4 (M4, pmos_rvt) tt_eol_vth | duty_sign: the command exited with 1 and printed 'AOI22xp5_ASAP7_75t_R N4 (M4, pmos_rvt) tt_eol_vth' |
| time_exponent | `tests/faults/time_exponent.patch` | yes | NAND2xp5_ASAP7_75t_R tt_eol_vth: 4 of 4 stressed devices past the limit | time_exponent: the command exited with 1 and printed 'NAND2xp5_ASAP7_75t_R tt_eol_vth: 4 of 4 stressed devices past the limit' |
| derate_edge_swap | `tests/faults/derate_edge_swap.patch` | yes | differs from the unrounded derate | derate_edge_swap: the command exited with 1 and printed 'differs from the unrounded derate' |
| methods_fresh_edge | `tests/faults/methods_fresh_edge.patch` | yes | direct check of the method comparison fails | methods_fresh_edge: the command exited with 1 and printed 'direct check of the method comparison fails' |
| methods_aged_edge | `tests/faults/methods_aged_edge.patch` | yes | direct check of the method comparison fails | methods_aged_edge: the command exited with 1 and printed 'direct check of the method comparison fails' |

6 of 6 faults were caught.

## Cost

| run | workers | stress runs started | from the cache | their CPU time | their wall time | Idsat runs started | from the cache | their CPU time | whole run |
|---|---|---|---|---|---|---|---|---|---|
| cold | 2 | 168 | 0 | 52.6 s | 28.9 s | 585 | 0 | 7.6 s | 45.4 s |
| warm rerun | 2 | 0 | 168 | 0.0 s | 3.3 s | 0 | 585 | 0.0 s | 17.5 s |

The stress transients of the cold run, which aged the cells of every flavour, took 28.9 s of wall time on 2 workers. The budget is under 180 s on 2 workers for the 24 cells of the three flavours, so the budget is met. The Idsat runs are not part of this budget.

The warm rerun must start no run, and it started none. It took its 168 stress runs and 585 Idsat runs from the cache.
