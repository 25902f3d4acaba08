/* INVx1, NAND2xp5 and XNOR2xp5 with small tables whose corners all differ, for the tests of tcl/short.tcl */
library (short_chain_R) {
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
  lu_table_template (inverter_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 40");
    index_2 ("0.2, 0.4, 1.6");
  }
  lu_table_template (gate_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("0.2, 0.5, 1.1");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (inverter_3x3) {
          values ("3.5, 4.5, 9", "4.5, 6, 11", "10, 13, 25");
        }
        rise_transition (inverter_3x3) {
          values ("4.5, 7, 15", "5.5, 8, 18", "13, 17, 33");
        }
        cell_fall (inverter_3x3) {
          values ("3, 4, 8", "4, 5, 10", "9, 12, 22");
        }
        fall_transition (inverter_3x3) {
          values ("4, 6, 14", "5, 7, 16", "12, 15, 30");
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.9;
      rise_capacitance : 0.9;
      fall_capacitance : 0.9;
    }
    pin (B) {
      direction : input;
      capacitance : 0.7;
      rise_capacitance : 0.7;
      fall_capacitance : 0.8;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gate_3x3) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5");
        }
        rise_transition (gate_3x3) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5");
        }
        cell_fall (gate_3x3) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5");
        }
        fall_transition (gate_3x3) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (gate_3x3) {
          values ("6, 8, 12", "7, 9, 14", "10, 13, 19");
        }
        rise_transition (gate_3x3) {
          values ("5, 9, 15", "6, 10, 17", "9, 14, 22");
        }
        cell_fall (gate_3x3) {
          values ("5, 7, 11", "6, 8, 13", "9, 12, 17");
        }
        fall_transition (gate_3x3) {
          values ("4, 8, 14", "5, 9, 16", "8, 13, 21");
        }
      }
    }
  }
  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.9;
    }
    pin (B) {
      direction : input;
      capacitance : 0.9;
    }
    pin (Y) {
      direction : output;
      function : "(A & B) | (!A & !B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (scalar) { values ("21"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("22"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (scalar) { values ("31"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("32"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (scalar) { values ("41"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("42"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (scalar) { values ("51"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("52"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
}
