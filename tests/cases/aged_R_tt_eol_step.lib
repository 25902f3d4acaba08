/* the head of the R tt_eol_step library that ubage build writes, for tests/report_aged.rs */
library (ubage_asap7_R_tt_eol_step) {
  comment : "written by ubage build: end-of-life tt_eol_step view of ASAP7 R cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: the reference, threshold shifts stepped in log time with the stress transient rerun at each step. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
  delay_model : table_lookup;
}
