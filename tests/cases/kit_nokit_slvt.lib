/* TT SLVT Liberty of the nokit tree */
library (asap7sc7p5t_NOKIT_SLVT_TT_nldm) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (NOKITINV_ASAP7_75t_SL) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_template_3x3) {
          index_1 ("4, 16, 64");
          index_2 ("0.25, 1.5, 9");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        cell_rise (delay_template_3x3) {
          index_1 ("4, 16, 64");
          index_2 ("0.25, 1.5, 9");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
}
