/* eight chain cells with one scalar delay per arc, for the tests of tcl/path.tcl */
library (path_chain_R_unknown_pin) {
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
  cell (INVx1_ASAP7_75t_R) {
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
        cell_rise (scalar) { values ("11"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("12"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B & C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("13"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("14"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (AOI22xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A1) {
      direction : input;
      capacitance : 0.5;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 & A2) | (B1 & B2))";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("15"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("16"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (OAI21xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A1) {
      direction : input;
      capacitance : 0.5;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 | A2) & B)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("17"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("18"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (MAJIxp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!((A & B) | (A & C) | (B & C))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("19"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("20"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (scalar) { values ("40"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("40"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (scalar) { values ("21"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("22"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("23"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("24"); }
        fall_transition (scalar) { values ("10"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("1"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("1"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (BUFx8_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("25"); }
        rise_transition (scalar) { values ("10"); }
        cell_fall (scalar) { values ("36"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
}
