/* the stages of path_stages_chain.sp with X2 farther from ngspice than X1 (ngspice 10 and 20 ps) */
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
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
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
        cell_rise (scalar) { values ("10.5"); }
        cell_fall (scalar) { values ("10.25"); }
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
        cell_rise (scalar) { values ("23"); }
        cell_fall (scalar) { values ("22"); }
        rise_transition (scalar) { values ("16"); }
        fall_transition (scalar) { values ("14"); }
      }
    }
  }
}
