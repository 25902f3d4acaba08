/* Aged copy of derate_paths_fresh.lib made for the path check: every delay 1.06 and every slew 1.03 times the fresh one */
library (derate_aged) {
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
          values ("12.72, 34.98", "20.14, 42.4", "45.58, 67.84");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("10.918, 29.468", "16.854, 35.404", "37.206, 55.756");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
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
          values ("19.08, 41.34", "26.5, 48.76", "51.94, 74.2");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("17.278, 35.828", "23.214, 41.764", "43.566, 62.116");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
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
          values ("14.84, 37.1", "22.26, 44.52", "47.7, 69.96");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("15.158, 33.708", "21.094, 39.644", "41.446, 59.996");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("16.96, 39.22", "24.38, 46.64", "49.82, 72.08");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("17.278, 35.828", "23.214, 41.764", "43.566, 62.116");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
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
          values ("16.96, 39.22", "24.38, 46.64", "49.82, 72.08");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("18.338, 36.888", "24.274, 42.824", "44.626, 63.176");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("19.08, 41.34", "26.5, 48.76", "51.94, 74.2");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("20.458, 39.008", "26.394, 44.944", "46.746, 65.296");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          values ("21.2, 43.46", "28.62, 50.88", "54.06, 76.32");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("22.578, 41.128", "28.514, 47.064", "48.866, 67.416");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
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
          values ("20.458, 44.202", "28.62, 52.364", "56.604, 80.348");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("18.656, 38.69", "25.334, 45.368", "48.23, 68.264");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_template_3x2) {
          values ("21.518, 45.262", "29.68, 53.424", "57.664, 81.408");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("19.716, 39.75", "26.394, 46.428", "49.29, 69.324");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (delay_template_3x2) {
          values ("22.578, 46.322", "30.74, 54.484", "58.724, 82.468");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("20.776, 40.81", "27.454, 47.488", "50.35, 70.384");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_template_3x2) {
          values ("23.638, 47.382", "31.8, 55.544", "59.784, 83.528");
        }
        rise_transition (delay_template_3x2) {
          values ("11.021, 36.256", "19.673, 44.908", "49.337, 74.572");
        }
        cell_fall (delay_template_3x2) {
          values ("21.836, 41.87", "28.514, 48.548", "51.41, 71.444");
        }
        fall_transition (delay_template_3x2) {
          values ("9.27, 30.9", "16.48, 38.11", "41.2, 62.83");
        }
      }
    }
  }
}
