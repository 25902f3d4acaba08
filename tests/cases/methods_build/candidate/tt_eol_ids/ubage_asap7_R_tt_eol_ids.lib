/* written by tests/cases/methods_libs.py */
library (ubage_asap7_R_tt_eol_ids) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_4x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160, 320");
    index_2 ("1, 4");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "6.66, 13.32", \
            "9.99, 16.65", \
            "22.2, 28.86", \
            "38.85, 45.51" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "6.105, 12.21", \
            "8.88, 15.54", \
            "19.98, 26.64", \
            "33.3, 39.96" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.28, 10.7", \
            "6.42, 12.84", \
            "14.98, 21.4", \
            "29.96, 36.38" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.21, 8.56", \
            "5.35, 10.7", \
            "12.84, 19.26", \
            "26.75, 32.1" \
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "7.77, 14.43", \
            "11.1, 17.76", \
            "24.42, 31.08", \
            "42.18, 48.84" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.5389, 11.1", \
            "5.55, 13.32", \
            "16.65, 23.31", \
            "29.97, 36.63" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.28, 10.7", \
            "6.42, 12.84", \
            "14.98, 21.4", \
            "29.96, 36.38" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.21, 8.56", \
            "5.35, 10.7", \
            "12.84, 19.26", \
            "26.75, 32.1" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "8.547, 15.873", \
            "12.21, 19.536", \
            "26.862, 34.188", \
            "46.398, 53.724" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "6.09279, 12.21", \
            "6.105, 14.652", \
            "18.315, 25.641", \
            "32.967, 40.293" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.708, 11.77", \
            "7.062, 14.124", \
            "16.478, 23.54", \
            "32.956, 40.018" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.531, 9.416", \
            "5.885, 11.77", \
            "14.124, 21.186", \
            "29.425, 35.31" \
          );
        }
      }
    }
  }
  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_4x2) {
          values ( \
            "8.88, 15.54", \
            "12.21, 21.25", \
            "26.64, 33.3", \
            "44.4, 51.06" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.325, 14.985", \
            "11.655, 18.315", \
            "25.53, 32.19", \
            "43.29, 49.95" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.28, 10.7", \
            "6.42, 12.84", \
            "14.98, 21.4", \
            "29.96, 36.38" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.21, 8.56", \
            "5.35, 10.7", \
            "12.84, 19.26", \
            "26.75, 32.1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_4x2) {
          values ( \
            "9.324, 16.317", \
            "12.8205, 19.8135", \
            "27.972, 34.965", \
            "46.62, 53.613" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.74125, 15.73425", \
            "12.23775, 19.23075", \
            "26.8065, 33.7995", \
            "45.4545, 52.4475" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.494, 11.235", \
            "6.741, 13.482", \
            "15.729, 22.47", \
            "31.458, 38.199" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.3705, 8.988", \
            "5.6175, 11.235", \
            "13.482, 20.223", \
            "28.0875, 33.705" \
          );
        }
      }
    }
  }
  cell (BUFx8_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_4x2) {
          values ( \
            "11.1, 17.76", \
            "14.43, 21.09", \
            "28.86, 35.52", \
            "46.62, 53.28" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "9.99, 16.65", \
            "13.32, 19.98", \
            "27.75, 34.41", \
            "45.51, 52.17" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.28, 10.7", \
            "6.42, 12.84", \
            "14.98, 21.4", \
            "29.96, 36.38" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.21, 8.56", \
            "5.35, 10.7", \
            "12.84, 19.26", \
            "26.75, 32.1" \
          );
        }
      }
    }
  }
}
