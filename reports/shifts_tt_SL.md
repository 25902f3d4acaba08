# Device shifts of the SL cells

The coefficient set in `aging/coefficients.toml` and the workload in `aging/workload.toml` are assumed, because there is no aging data for ASAP7 and no use profile of the macro. Every cell is aged under the same workload. The first input of its port list is a square wave at 1 GHz and each further input runs at half the frequency of the one before, so one period of the slowest input visits every input vector. Edges have a table slew of 40 ps, the supply is 0.7 V, the temperature is 25 °C and the age is 10 years. The output is loaded by the rule `grid middle`, the middle point of the cell's own load grid, which gives 2.88 fF for AOI22xp5_ASAP7_75t_SL, OAI21xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_SL, XNOR2xp5_ASAP7_75t_SL, NAND3xp33_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL; 46.08 fF for BUFx8_ASAP7_75t_SL, and 5.76 fF for INVx1_ASAP7_75t_SL.

The figures come from one cold run of `ubage age` at commit ddd3039 on 2 workers and its warm rerun, the shift tables in `build/shifts`, the numpy check `scripts/recompute_shifts.py cells` (`build/reports/recompute_cells.json`) and the faults check of `signoff run` (`build/signoff/ubage/report.json`). This report is written by

    ubage report shifts --flavour SL --shifts build/shifts --run build/reports/age.json --rerun build/reports/age_rerun.json --recompute build/reports/recompute_cells.json --signoff build/signoff/ubage/report.json --config signoff/ubage.toml --workload aging/workload.toml --out reports/shifts_tt_SL.md

## Reference view

In the reference view (`tt_eol_step`) each device's shift is the sum of its interface-trap and oxide-trap BTI terms, each after recovery (the DC value times the device's recovery factor), and its HCI term. The table gives the largest of each term over the cell's devices, with the device that has it, and the range of the BTI duty of the last step's stress transient.

| cell | devices | stress load | interface traps | oxide traps | HCI | duty |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_SL | 8 | 2.88 fF | 18.240 mV N5 (M5) | 9.830 mV N5 (M5) | 0.161 mV N1 (M1) | 31.702 % to 51.797 % |
| OAI21xp5_ASAP7_75t_SL | 6 | 2.88 fF | 18.301 mV N5 (M5) | 9.838 mV N5 (M5) | 0.312 mV N0 (M0) | 25.554 % to 51.793 % |
| MAJIxp5_ASAP7_75t_SL | 10 | 2.88 fF | 18.252 mV N6 (M6) | 9.834 mV N6 (M6) | 0.368 mV N3 (M3) | 38.205 % to 51.843 % |
| XNOR2xp5_ASAP7_75t_SL | 10 | 2.88 fF | 18.250 mV N6 (M6) | 9.837 mV N6 (M6) | 0.421 mV N9 (M9) | 25.307 % to 51.887 % |
| NAND3xp33_ASAP7_75t_SL | 6 | 2.88 fF | 18.305 mV N5 (M5) | 9.841 mV N5 (M5) | 0.197 mV N0 (M0) | 13.152 % to 51.843 % |
| BUFx8_ASAP7_75t_SL | 20 | 46.08 fF | 18.081 mV N10 (M10) | 9.778 mV N10 (M10) | 2.144 mV N8 (M8) | 50.372 % to 51.973 % |
| INVx1_ASAP7_75t_SL | 2 | 5.76 fF | 17.994 mV N1 (M1) | 9.729 mV N1 (M1) | 2.115 mV N0 (M0) | 51.629 % to 51.773 % |
| NAND2xp5_ASAP7_75t_SL | 4 | 2.88 fF | 18.244 mV N3 (M3) | 9.825 mV N3 (M3) | 0.182 mV N2 (M2) | 26.407 % to 51.887 % |

## Methods against the reference

Each shift is the largest over the cell's devices in its view: one-shot (`tt_eol_vth`), stepped (`tt_eol_step`) and method 3 (`tt_eol_dc`). The ratio is the stepped shift of the device with the largest stepped shift over its own one-shot shift. Method 2 (`tt_eol_ids`) writes `ids0mult` and not a shift, so its least value is given. The last column is the worst difference between a shift that `ubage` wrote and the one numpy recomputed, over the four views, with the view and device.

| cell | one-shot | stepped | stepped / one-shot | method 3 | least `ids0mult` | numpy difference |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_SL | 29.217 mV N5 (M5) | 28.074 mV N5 (M5) | 96.087 % | 44.320 mV N6 (M6) | 0.946115 N5 (M5) | -3.5e-8 % (-3.8e-9 mV) in tt_eol_step at N2 |
| OAI21xp5_ASAP7_75t_SL | 29.415 mV N5 (M5) | 28.283 mV N5 (M5) | 96.152 % | 44.393 mV N5 (M5) | 0.945736 N5 (M5) | -3.8e-8 % (-3.9e-9 mV) in tt_eol_step at N1 |
| MAJIxp5_ASAP7_75t_SL | 29.233 mV N6 (M6) | 28.090 mV N6 (M6) | 96.090 % | 44.314 mV N9 (M9) | 0.946084 N6 (M6) | -3.5e-8 % (-4.7e-9 mV) in tt_eol_step at N2 |
| XNOR2xp5_ASAP7_75t_SL | 29.283 mV N6 (M6) | 28.150 mV N6 (M6) | 96.129 % | 44.671 mV N9 (M9) | 0.945988 N6 (M6) | -2.5e-8 % (-3.4e-9 mV) in tt_eol_step at N2 |
| NAND3xp33_ASAP7_75t_SL | 29.368 mV N5 (M5) | 28.240 mV N5 (M5) | 96.159 % | 44.341 mV N3 (M3) | 0.945826 N5 (M5) | -3.7e-8 % (-3.8e-9 mV) in tt_eol_step at N1 |
| BUFx8_ASAP7_75t_SL | 29.505 mV N18 (M18) | 28.356 mV N19 (M19) | 96.108 % | 44.846 mV N18 (M18) | 0.945563 N18 (M18) | +3.1e-8 % (+4.9e-9 mV) in tt_eol_vth at N6 |
| INVx1_ASAP7_75t_SL | 29.483 mV N1 (M1) | 28.296 mV N1 (M1) | 95.972 % | 44.829 mV N1 (M1) | 0.945604 N1 (M1) | +1.5e-8 % (+3.4e-9 mV) in tt_eol_dc at N0 |
| NAND2xp5_ASAP7_75t_SL | 29.389 mV N3 (M3) | 28.251 mV N3 (M3) | 96.129 % | 44.432 mV N3 (M3) | 0.945785 N3 (M3) | +3.3e-8 % (+4.6e-9 mV) in tt_eol_vth at N0 |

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
