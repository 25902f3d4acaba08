# Review findings and where they are covered

The design review of the first plan found twelve faults (R1 to R12), a second review of the plan raised five cases, a third review of the aging, the methods, the derate and CI found five more (T1 to T5), and a fourth review of release 3 found five (U1 to U5). This table names, for each, the part of ubage it concerns and the test or run that covers it, or the pending row that holds it until the part is built. A row says "covered" only where the named test or run exists and passes.

## Design review

| # | finding | part | covered by |
|---|---|---|---|
| R1 | load grids taken from the header template | kit reader | `tests/kit.rs`: NAND3xp33 reads 0.36 to 23.04 fF and BUFx8 5.76 to 368.64 fF from their own first delay tables, and a cell with no `index_2` of its own falls back to its template |
| R2 | drain and source labels do not follow the current | stress integration | `aging::stress::orient` takes the source as the lower channel node of an NMOS and the higher of a PMOS at every time point, and the numpy script orients on its own. `tests/aging.rs` (`swapped_drain_and_source_give_the_same_rates`) and `tests/test_recompute_shifts.py` (`test_swapped_drain_and_source`) exchange the drain and source columns of the same waveform files in `tests/cases/` and get the same rates. `device_written_with_swapped_labels_gives_the_same_rates` runs the stress deck on a lone `nmos_rvt` and `pmos_rvt` written with drain and source swapped in the netlist: the model's own `ids` and `vth` keep their values and the rates are the same. The test that swaps the labels in a copied cell netlist comes with the cells, pending row `ubage-build:cell-aging`. On a whole cell, `tests/aging_cells.rs` (`nand3_with_drain_and_source_swapped_ages_the_same`) ages a copy of NAND3xp33_ASAP7_75t_R with the drain and source of every device swapped, so the bottom NMOS has its source label on the rail, and every device's shift in all four views must match the labelled netlist within 1e-4 |
| R3 | current per width mixes per-fin and per-device values | shift proof, HCI | shift proof: `tests/shift_proof.rs` (`criterion_counts_every_fin`) reads a Weff of 70.5 nm per fin from the operating point of a three-fin `nmos_rvt` and checks the criterion 3 × 100 nA × Weff / Leff, and `proof::threshold::criterion_current` gives 846 nA for 3 fins, 70.5 nm and 25 nm. HCI: `aging::hci` takes Ids / (nfin · Weff), checked against a hand figure for three fins of 70.5 nm (`thci2_term_at_one_point_by_hand`), and two and three fins at the same current per fin give the same prefactor (`per_fin_width_scales_with_fins`); `test_hci_thci2_by_hand` checks the numpy side |
| R4 | oxide-trap term diverges at Ed <= 0, and S = 0 gives 0/0 | aging model | `aging::bti` (`oxide_is_zero_at_and_below_zero_field`) and `test_oxide_at_zero_field` give zero at Ed = 0 and just below and a finite value just above. `aging::extrapolate` (`zero_rate_keeps_its_value`) and `test_device_never_on_keeps_its_shift` keep a component with S = 0 through a step with no 0/0 |
| R5 | CI fails with an empty HOME | `.ci/run` | `.ci/run` sets `RUSTUP_HOME` and its own `CARGO_HOME`; the committed `reports/fresh_tt_R.md` was written by `.ci/run` on a fresh clone under an empty temporary HOME |
| R6 | a cell whose model misses cannot be left out | Liberty writer, derate | writer built: `ubage build` reads the `present` rows of `signoff/pending` and leaves their cells out of the delivered library (`tests/pending_rows.rs`, `present_row_drops_only_its_cell`), and a row for an unknown cell or view or a garbled row fails with its line (`bad_rows_fail_with_their_line`). The derate's reading of the rows is not built yet; pending row `ubage-build:left-out-cells` |
| R7 | calibration and stepped reference checked only against themselves | calibration | `make calibrate` in `.ci/run`: `tests/cases/hand_reference_loss.sp` applies the stepped ten-year shift of `aging/calibration.toml` to the reference device and must show 10 ± 0.1 %, and `tests/cases/hand_method2_loss.sp` checks the method-2 loss within 0.1 points (`reports/calibration.md` gives both). The loss is taken as 1 - aged / fresh (`aging::idsat`, `loss_is_taken_of_the_fresh_current`). With S held fixed the stepped result equals one-shot within 0.1 % (`fixed_rate_stepped_equals_one_shot`, `stepped_on_one_waveform_equals_one_shot`, `test_stepped_equals_one_shot_under_fixed_stress`), and the equivalent time is taken on the DC value (`equivalent_time_is_taken_on_the_dc_value`) |
| R8 | the plain-netlist kit bound applied to extracted netlists | `signoff/ubage.toml` | `[limits] reference_plain_pct = 10`; the reference item of `make test` passes, and `reports/fresh_tt_R.md` gives the median |
| R9 | ngspice runs on two threads | worker pool | `tests/pool.rs`: a run's CPU time is at most its wall time with two ASAP7 runs on two workers |
| R10 | the CI sample could not shrink, and the budget left out half of CI | CI, budget | CI builds every cell in `ubage.toml` and runs `signoff` whole; `reports/fresh_tt_R.md` gives the measured cold and warm build times |
| R11 | a cache hit returned no stress waveform | worker pool, `ubage age` | `tests/pool.rs`: a warm rerun starts no ngspice run and returns the declared output files byte for byte. `tests/aging_cells.rs` (`nand3_steps_rerun_and_dc_bench`) ages NAND3xp33_ASAP7_75t_R twice in one folder, and the rerun starts no stress or Idsat run and writes every waveform file, step netlist and shift table byte for byte. Each step has its own file, `build/stress/tt_eol_step/CELL.STEP.tsv`, and `make test` reruns `ubage age` warm (`reports/shifts_tt_R.md` gives its counts) |
| R12 | kit histograms read a report that did not exist yet | `ubage report kit` | `ubage report kit` runs after `signoff run` in `make test` and reads that run's `report.json` and `models/reference.tt.csv`. `tests/report_kit.rs` checks the bins, medians and arc classes on small cases, and a median that differs from signoff's fails |

## Second review of the plan

Each case was read against the design as it stands. Where a short simulation could show it, that run is named.

| case | what it says | status |
|---|---|---|
| 1 | no check ties the aged netlists to the shifts that were proved | built. `scripts/recompute_shifts.py cells` in `make age` parses every aged netlist and every step netlist of every cell and compares each device's `delvtrand` with minus its own recomputed shift, sign included, and each `ids0mult` with one less the table's Idsat loss; the first step netlist must carry none. `tests/test_recompute_shifts.py` holds a netlist with one PMOS given its neighbour's shift and one with a sign flipped (`tests/cases/recompute_cells_*.sp`), and both fail. `tests/aging_cells.rs` checks that each step netlist carries exactly the shifts reached at the end of the previous step |
| 2 | BUFx8 is aged at a load below its own grid | held. `scripts/probe_bufx8_stress.sh` on the fresh BUFx8_ASAP7_75t_R netlist gives an output fall time (10 to 90 %) of 10.8 ps at 2.88 fF and 49.6 ps at 46.08 fF, and a rise time of 10.7 ps and 60.6 ps, so the switching time, and with it the HCI stress time, is about five times longer at the middle of its own grid. Built: `aging/workload.toml` loads each cell by the middle of its own load grid, and `aging::workload` (`load_is_the_middle_of_the_cells_own_grid`) gives 2.88 fF for the small cells' grid and 46.08 fF for BUFx8's. `reports/shifts_tt_R.md` gives each cell's stress load |
| 3 | the derate is a ratio of delays that can be near zero | not built yet. `reports/fresh_tt_R.md`, from the CI run at 6d2a51f, gives the least written delay of each of the eight R cells, from 6.03 ps (INVx1_ASAP7_75t_R, 5 ps slew and 0.72 fF) to 23.60 ps (BUFx8_ASAP7_75t_R), so no written fresh delay at `tt` is near zero or negative. A group with no `when` carries the delay of its slowest side state at each point, so the faster states' delays are measured but not written. Its slew is the largest of any of its states. The derate must be computed over a declared slew and load range where every fresh delay is well above zero, fail on a smaller one, and write the matching limits into the SDC. Pending row `ubage-build:tcl/derate.tcl` carries the rule. |
| 4 | a cell left out for a miss blocks the path gate and cannot be measured again | built for the writer. Every measured cell goes into `build/candidate/VIEW/`, and the `present` rows only drop cells from the delivered library in `build/lib/VIEW/`; `tests/pending_rows.rs` (`present_row_drops_only_its_cell`, `glob_rows_cover_exactly_what_they_match`) checks what the delivered library keeps, and `tests/bad_input.rs` (`present_row_leaves_the_cell_out_of_the_delivered_library_alone`) builds NAND3xp33_ASAP7_75t_R with a row for it, which leaves the candidate library as it was and writes no delivered one, and without the row again, which brings the delivered library back. The path gate that runs on the candidate library is not built yet (pending rows `ubage-build:benches/path.sp` and `ubage-build:left-out-cells`) |
| 5 | the corners that block a release do not fit in the planned CI | still open. The CI plan must keep all TT views, add a fixed sample of cells at FF and SS, and require a whole `signoff run` for each release. Pending row `ubage-build:corners-ff-ss`. |

## Third review

| # | finding | part | covered by |
|---|---|---|---|
| T1 | BTI counted off devices in stacks as stressed | aging model | the gate drive is signed after orientation for A, Ed and the duty alike. `tests/cases/recompute_nand3_a.tsv` holds the NAND3xp33 state (A at 0 V, Y at 0.7 V, the node between the A and B devices at 0.46 V, Vth 0.36 V), labelled as the kit labels that device. `tests/aging.rs` (`nand3_a_device_gets_no_bti`) and `test_nand3_a_device_is_not_stressed` give it zero BTI rates and zero duty in both labellings, and both first check that magnitudes would have stressed it. With B and C on, that node settles towards 0 V, so 0.46 V is a value it passes through, and the drive is negative at either value |
| T2 | calibrated prefactors had no independent check, and one-shot calibration misses under the stepped reference | calibration | the split is declared in `aging/coefficients.toml` and each NBTI term gets its share of the common scale (`split_gives_each_term_its_share`). The stepped extrapolation defines end of life, and `scripts/recompute_shifts.py reference` in `make calibrate` recomputes the reference device's stepped ten-year shift from the coefficient and calibration files and must match the bisected shift within 1 %. TIT0 and TOT0 each doubled fail it (`test_doubled_prefactors_fail`) |
| T3 | the derate and comparison figures could not catch a factor of 2 or a swapped edge | derate, method comparison | not built yet; pending rows `ubage-build:tcl/derate.tcl` (direct runs of the setting arc within 0.5 %) and `ubage-build:method-comparison` (one point of each comparison from direct runs of every netlist it uses) |
| T4 | the step cap as first written gave no speed-up | delay decks | `tests/measure.rs`: the cap of each later load is a sixteenth of the previous load's smaller output slew and matches the first-order hand figure within 1 %, with the smaller slew measured second on the follower and first on the inverter; a deck that loses the previous slew fails on its first error, and a deck whose cap differs from the code's fails. One arc and side state cost 4.9 s of ngspice CPU in the `.ci/run` at 5b6a361, 4.5 s at 35919f3, 5.8 s at 692379b, 8.9 s at 4e04e0c, 9.0 s at 77d7c14, 9.5 s at 7f5bf57 and 9.4 s at dca49b3 (`reports/fresh_tt_R.md`) against 5 s, so budget row `ubage-budget:delay-table` stays. The FF and SS sample waits on pending row `ubage-build:corners-ff-ss` |
| T5 | a left-out mapping cell leaves its library unmappable | Liberty writer | built: a flavour and view that loses INVx1 or NAND2xp5 gets no delivered library, and the build lists each of its cells with its own row's reason or the mapping cell that took it out. `tests/pending_rows.rs` (`inverter_row_drops_its_library_in_that_view_alone`, `nand2_row_drops_its_library_in_that_view_alone`) checks both mapping cells, with the same flavour delivered whole in another view, and `first_row_wins_in_both_orders` names INVx1 when both are out in either order. No view of the R cells has lost a cell in a CI run |

## Fourth review

| # | finding | part | covered by |
|---|---|---|---|
| U1 | the 5 ps floor fails the SL derate for any range that an SDC can enforce | derate | not built yet; pending row `ubage-build:tcl/derate.tcl` carries the upper slew bound only and the (D - 1) x 5 ps limit on entries under 5 ps |
| U2 | grid points added in one view break the comparison, the derate and the drift | characteriser | built: points are added in `ubage.toml` by base cell (`[grid.CELL]`, with the reason), and the build merges them into the kit grid of that cell in every flavour and view, with no view in the key. `tests/grid_points.rs` (`a_point_added_once_is_in_every_view_of_the_cell`) gives NAND2xp5_ASAP7_75t_R the same grid with the added points in `tt` and the four aged views, `additions_are_read_by_base_cell_for_any_flavour` gives R, L and SL the same points, and `added_points_are_merged_in_order` fails a point on the grid, at or past either end, or not finite. No cell needs a point so far: signoff passed every arcs item of the R cells in all five views |
| U3 | a left-out cell or library breaks the derate check and the comparison | derate, path check, method comparison | not built yet; pending row `ubage-build:left-out-cells` |
| U4 | the whole TT study does not fit CI on two workers | CI | not built yet; pending row `ubage-build:ci-sample`, and the L and SL rows `ubage:liberty:*_ASAP7_75t_L/*/present` and `ubage:liberty:*_ASAP7_75t_SL/*/present`, which leave those cells out of every view |
| U5 | the drift check point cannot catch a swapped fresh edge | method comparison | not built yet; pending row `ubage-build:method-comparison` carries the runs of all four netlists of a drift and three of a distance |
