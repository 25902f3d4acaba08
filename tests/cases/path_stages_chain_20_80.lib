/* path_stages_chain.lib with slew thresholds of 20 and 80 % */
library (path_stages_chain) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1,ff);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell (DELAYINV) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("12"); }
        cell_fall (scalar) { values ("11"); }
        rise_transition (scalar) { values ("31"); }
        fall_transition (scalar) { values ("29"); }
      }
    }
  }
  cell (DELAYBUF) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.25;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("20.5"); }
        cell_fall (scalar) { values ("20.25"); }
        rise_transition (scalar) { values ("16"); }
        fall_transition (scalar) { values ("14"); }
      }
    }
  }
}
