# Review findings and where they are covered

The design review of the first plan found twelve faults (R1 to R12), a second review of the plan raised five cases, a third review of the aging, the methods, the derate and CI found five more (T1 to T5), and a fourth review of release 3 found five (U1 to U5). This table names, for each, the part of ubage it concerns and the test or run that covers it, or the pending row that holds it until the part is built. A row says "covered" only where the named test or run exists and passes.

## Design review

| # | finding | part | covered by |
|---|---|---|---|
| R1 | load grids taken from the header template | kit reader | `tests/kit.rs`: NAND3xp33 reads 0.36 to 23.04 fF and BUFx8 5.76 to 368.64 fF from their own first delay tables, and a cell with no `index_2` of its own falls back to its template |
| R2 | drain and source labels do not follow the current | stress integration | not built yet; pending row `ubage-build:aging-model` |
| R3 | current per width mixes per-fin and per-device values | shift proof, HCI | shift proof: `tests/shift_proof.rs` (`criterion_counts_every_fin`) reads a Weff of 70.5 nm per fin from the operating point of a three-fin `nmos_rvt` and checks the criterion 3 × 100 nA × Weff / Leff, and `proof::threshold::criterion_current` gives 846 nA for 3 fins, 70.5 nm and 25 nm; HCI is not built yet, pending row `ubage-build:aging-model` |
| R4 | oxide-trap term diverges at Ed <= 0, and S = 0 gives 0/0 | aging model | not built yet; pending row `ubage-build:aging-model` |
| R5 | CI fails with an empty HOME | `.ci/run` | `.ci/run` sets `RUSTUP_HOME` and its own `CARGO_HOME`; the committed `reports/fresh_tt_R.md` was written by `.ci/run` on a fresh clone under an empty temporary HOME |
| R6 | a cell whose model misses cannot be left out | Liberty writer, derate | not built yet; pending row `ubage-build:left-out-cells` |
| R7 | calibration and stepped reference checked only against themselves | calibration | not built yet; pending row `ubage-build:calibration` |
| R8 | the plain-netlist kit bound applied to extracted netlists | `signoff/ubage.toml` | `[limits] reference_plain_pct = 10`; the reference item of `make test` passes, and `reports/fresh_tt_R.md` gives the median |
| R9 | ngspice runs on two threads | worker pool | `tests/pool.rs`: a run's CPU time is at most its wall time with two ASAP7 runs on two workers |
| R10 | the CI sample could not shrink, and the budget left out half of CI | CI, budget | CI builds every cell in `ubage.toml` and runs `signoff` whole; `reports/fresh_tt_R.md` gives the measured cold and warm build times |
| R11 | a cache hit returned no stress waveform | worker pool | `tests/pool.rs`: a warm rerun starts no ngspice run and returns the declared output files byte for byte; the per-step waveform files wait on pending row `ubage-build:stress-waveforms` |
| R12 | kit histograms read a report that did not exist yet | `ubage report kit` | `ubage report kit` runs after `signoff run` in `make test` and reads that run's `report.json` and `models/reference.tt.csv`. `tests/report_kit.rs` checks the bins, medians and arc classes on small cases, and a median that differs from signoff's fails |

## Second review of the plan

Each case was read against the design as it stands. Where a short simulation could show it, that run is named.

| case | what it says | status |
|---|---|---|
| 1 | no check ties the aged netlists to the shifts that were proved | held for the plan. Not built yet: the recomputation must also read every aged and step netlist and compare each device's `delvtrand` or `ids0mult` with its own value, sign included, for all three methods. Pending row `ubage-build:recompute-shifts` carries the rule. |
| 2 | BUFx8 is aged at a load below its own grid | held. `scripts/probe_bufx8_stress.sh` on the fresh BUFx8_ASAP7_75t_R netlist gives an output fall time (10 to 90 %) of 10.8 ps at 2.88 fF and 49.6 ps at 46.08 fF, and a rise time of 10.7 ps and 60.6 ps, so the switching time, and with it the HCI stress time, is about five times longer at the middle of its own grid. Not built yet: the workload must load each cell at the middle of its own grid, and pending row `ubage-build:stress-load` carries the rule. |
| 3 | the derate is a ratio of delays that can be near zero | not built yet. `reports/fresh_tt_R.md`, from the CI run at 6d2a51f, gives the least written delay of each of the eight R cells, from 6.03 ps (INVx1_ASAP7_75t_R, 5 ps slew and 0.72 fF) to 23.60 ps (BUFx8_ASAP7_75t_R), so no written fresh delay at `tt` is near zero or negative. A group with no `when` carries the slowest side state, so the faster states' delays are measured but not written. The derate must be computed over a declared slew and load range where every fresh delay is well above zero, fail on a smaller one, and write the matching limits into the SDC. Pending row `ubage-build:tcl/derate.tcl` carries the rule. |
| 4 | a cell left out for a miss blocks the path gate and cannot be measured again | held for the plan. Not built yet: every cell is written and measured in a candidate library, the path gate runs on it, and the pending rows only drop cells from the delivered library. Pending row `ubage-build:left-out-cells` carries the rule. |
| 5 | the corners that block a release do not fit in the planned CI | still open. The CI plan must keep all TT views, add a fixed sample of cells at FF and SS, and require a whole `signoff run` for each release. Pending row `ubage-build:corners-ff-ss`. |

## Third review

| # | finding | part | covered by |
|---|---|---|---|
| T1 | BTI counted off devices in stacks as stressed | aging model | not built yet; pending row `ubage-build:aging-model` carries the signed gate drive and the NAND3xp33 state with zero stress in both implementations |
| T2 | calibrated prefactors had no independent check, and one-shot calibration misses under the stepped reference | calibration | not built yet; pending row `ubage-build:calibration` carries the declared split and the numpy recomputation of the reference device within 1 % |
| T3 | the derate and comparison figures could not catch a factor of 2 or a swapped edge | derate, method comparison | not built yet; pending rows `ubage-build:tcl/derate.tcl` (direct runs of the setting arc within 0.5 %) and `ubage-build:method-comparison` (one point of each comparison from direct runs of every netlist it uses) |
| T4 | the step cap as first written gave no speed-up | delay decks | `tests/measure.rs`: the cap of each later load is a sixteenth of the previous load's smaller output slew and matches the first-order hand figure within 1 %, with the smaller slew measured second on the follower and first on the inverter; a deck that loses the previous slew fails on its first error, and a deck whose cap differs from the code's fails. One arc and side state cost 4.9 s of ngspice CPU in the `.ci/run` at 5b6a361, 4.5 s at 35919f3, 5.8 s at 692379b, 8.9 s at 4e04e0c and 9.0 s at 77d7c14 (`reports/fresh_tt_R.md`) against 5 s, so budget row `ubage-budget:delay-table` stays. The FF and SS sample waits on pending row `ubage-build:corners-ff-ss` |
| T5 | a left-out mapping cell leaves its library unmappable | Liberty writer | not built yet; pending row `ubage-build:left-out-cells` carries the rule that a flavour and view losing INVx1 or NAND2xp5 is left out whole |

## Fourth review

| # | finding | part | covered by |
|---|---|---|---|
| U1 | the 5 ps floor fails the SL derate for any range that an SDC can enforce | derate | not built yet; pending row `ubage-build:tcl/derate.tcl` carries the upper slew bound only and the (D - 1) x 5 ps limit on entries under 5 ps |
| U2 | grid points added in one view break the comparison, the derate and the drift | characteriser | not built yet; pending row `ubage-build:union-grid` |
| U3 | a left-out cell or library breaks the derate check and the comparison | derate, path check, method comparison | not built yet; pending row `ubage-build:left-out-cells` |
| U4 | the whole TT study does not fit CI on two workers | CI | not built yet; pending row `ubage-build:ci-sample`, and the L and SL rows `ubage:liberty:CELL/tt/present` |
| U5 | the drift check point cannot catch a swapped fresh edge | method comparison | not built yet; pending row `ubage-build:method-comparison` carries the runs of all four netlists of a drift and three of a distance |
