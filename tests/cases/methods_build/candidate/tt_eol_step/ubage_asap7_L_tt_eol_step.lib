/* written by tests/cases/methods_libs.py */
library (ubage_asap7_L_tt_eol_step) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_4x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160, 320");
    index_2 ("1, 4");
  }
  cell (INVx1_ASAP7_75t_L) {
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
            "5.94, 11.88", \
            "8.91, 14.85", \
            "19.8, 25.74", \
            "34.65, 40.59" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.445, 10.89", \
            "8.28, 13.86", \
            "17.82, 23.76", \
            "29.7, 35.64" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.78, 9.45", \
            "5.67, 11.34", \
            "13.23, 18.9", \
            "26.46, 32.13" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.835, 7.56", \
            "4.725, 9.45", \
            "11.34, 17.01", \
            "23.625, 28.35" \
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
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
            "6.741, 12.87", \
            "9.9, 15.84", \
            "21.78, 27.72", \
            "37.62, 43.56" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "4.9401, 9.9", \
            "4.95, 11.88", \
            "14.85, 20.79", \
            "26.73, 32.67" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.78, 9.45", \
            "5.67, 11.34", \
            "13.23, 18.9", \
            "26.46, 32.13" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.835, 7.56", \
            "4.725, 9.45", \
            "11.34, 17.01", \
            "23.625, 28.35" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "7.623, 14.157", \
            "10.89, 17.424", \
            "23.958, 30.492", \
            "41.382, 47.916" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.43411, 10.89", \
            "5.445, 13.068", \
            "16.335, 22.869", \
            "29.403, 35.937" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.158, 10.395", \
            "6.237, 12.474", \
            "14.553, 20.79", \
            "29.106, 35.343" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.1185, 8.316", \
            "5.1975, 10.395", \
            "12.474, 18.711", \
            "25.9875, 31.185" \
          );
        }
      }
    }
  }
  cell (XNOR2xp5_ASAP7_75t_L) {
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
            "7.92, 13.86", \
            "10.89, 18.36", \
            "23.76, 29.7", \
            "39.6, 45.54" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.425, 13.365", \
            "10.395, 16.335", \
            "22.77, 28.71", \
            "38.61, 44.55" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.78, 9.45", \
            "5.67, 11.34", \
            "13.23, 18.9", \
            "26.46, 32.13" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.835, 7.56", \
            "4.725, 9.45", \
            "11.34, 17.01", \
            "23.625, 28.35" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_4x2) {
          values ( \
            "8.316, 14.553", \
            "11.4345, 17.6715", \
            "24.948, 31.185", \
            "41.58, 47.817" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.79625, 14.03325", \
            "10.91475, 17.15175", \
            "23.9085, 30.1455", \
            "40.5405, 46.7775" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.969, 9.9225", \
            "5.9535, 11.907", \
            "13.8915, 19.845", \
            "27.783, 33.7365" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.97675, 7.938", \
            "4.96125, 9.9225", \
            "11.907, 17.8605", \
            "24.80625, 29.7675" \
          );
        }
      }
    }
  }
  cell (BUFx8_ASAP7_75t_L) {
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
            "9.9, 15.84", \
            "12.87, 18.81", \
            "25.74, 31.68", \
            "41.58, 47.52" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.91, 14.85", \
            "11.88, 17.82", \
            "24.75, 30.69", \
            "40.59, 46.53" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.78, 9.45", \
            "5.67, 11.34", \
            "13.23, 18.9", \
            "26.46, 32.13" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.835, 7.56", \
            "4.725, 9.45", \
            "11.34, 17.01", \
            "23.625, 28.35" \
          );
        }
      }
    }
  }
}
