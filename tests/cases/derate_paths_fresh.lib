/* Small fresh library made for the derate's path check: delays and slews linear in slew and load */
library (derate_fresh) {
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
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 80, 320");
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
        cell_rise (delay_template_3x2) {
          values ("12, 33", "19, 40", "43, 64");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("10.3, 27.8", "15.9, 33.4", "35.1, 52.6");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
    }
  }
  cell (BUFx2_SMALL) {
    area : 0.05832;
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
        cell_rise (delay_template_3x2) {
          values ("18, 39", "25, 46", "49, 70");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("16.3, 33.8", "21.9, 39.4", "41.1, 58.6");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
    }
  }
  cell (NAND2xp5_SMALL) {
    area : 0.05832;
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
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("14, 35", "21, 42", "45, 66");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("14.3, 31.8", "19.9, 37.4", "39.1, 56.6");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("16, 37", "23, 44", "47, 68");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("16.3, 33.8", "21.9, 39.4", "41.1, 58.6");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
    }
  }
  cell (NAND3xp33_SMALL) {
    area : 0.0729;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B & C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("16, 37", "23, 44", "47, 68");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("17.3, 34.8", "22.9, 40.4", "42.1, 59.6");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("18, 39", "25, 46", "49, 70");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("19.3, 36.8", "24.9, 42.4", "44.1, 61.6");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("20, 41", "27, 48", "51, 72");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("21.3, 38.8", "26.9, 44.4", "46.1, 63.6");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
    }
  }
  cell (XNOR2xp5_SMALL) {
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
      function : "(A & B) | (!A & !B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_template_3x2) {
          values ("19.3, 41.7", "27, 49.4", "53.4, 75.8");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("17.6, 36.5", "23.9, 42.8", "45.5, 64.4");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_template_3x2) {
          values ("20.3, 42.7", "28, 50.4", "54.4, 76.8");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("18.6, 37.5", "24.9, 43.8", "46.5, 65.4");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (delay_template_3x2) {
          values ("21.3, 43.7", "29, 51.4", "55.4, 77.8");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("19.6, 38.5", "25.9, 44.8", "47.5, 66.4");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_template_3x2) {
          values ("22.3, 44.7", "30, 52.4", "56.4, 78.8");
        }
        rise_transition (delay_template_3x2) {
          values ("10.7, 35.2", "19.1, 43.6", "47.9, 72.4");
        }
        cell_fall (delay_template_3x2) {
          values ("20.6, 39.5", "26.9, 45.8", "48.5, 67.4");
        }
        fall_transition (delay_template_3x2) {
          values ("9, 30", "16, 37", "40, 61");
        }
      }
    }
  }
}
