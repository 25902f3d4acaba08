/* Small library made for the mapping test, cut off inside a cell so that no reader can parse it */
library (mapping_garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 80");
    index_2 ("1, 8");
  }
  cell (INVx1_SMALL) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("8, 20", "14, 26");
        }
        rise_transition (delay_template_2x2) {
          values ("9, 30", "20, 40");
        }
        cell_fall (delay_template_2x2) {
          values ("7, 16", "12, 22");
        }
        fall_transition (delay_template_2x2) {
          values ("8, 24", "16, 32");
        }
      }
    }
  }
  cell (BUFx2_SMALL) {
    area : 0.0583;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_2x2) {
          values ("14, 22", "20, 30");
        }
        rise_transition (delay_template_2x2) {
          values ("8, 18", "12, 24");
        }
        cell_fall (delay_template_2x2) {
          values ("13, 20", "18, 28");
        }
        fall_transition (delay_template_2x2) {
          values ("7, 16", "11, 22");
        }
      }
    }
  }
  cell (NAND2xp5_SMALL) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
