/* written by tests/cases/methods_libs.py */
library (ubage_asap7_L_tt) {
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
            "5.4, 10.8", \
            "8.1, 13.5", \
            "18, 23.4", \
            "31.5, 36.9" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "4.95, 9.9", \
            "7.2, 12.6", \
            "16.2, 21.6", \
            "27, 32.4" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.6, 9", \
            "5.4, 10.8", \
            "12.6, 18", \
            "25.2, 30.6" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.7, 7.2", \
            "4.5, 9", \
            "10.8, 16.2", \
            "22.5, 27" \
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
            "6.3, 11.7", \
            "9, 14.4", \
            "19.8, 25.2", \
            "34.2, 39.6" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "4.491, 9", \
            "4.5, 10.8", \
            "13.5, 18.9", \
            "24.3, 29.7" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.6, 9", \
            "5.4, 10.8", \
            "12.6, 18", \
            "25.2, 30.6" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.7, 7.2", \
            "4.5, 9", \
            "10.8, 16.2", \
            "22.5, 27" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "6.93, 12.87", \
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
            "3.96, 9.9", \
            "5.94, 11.88", \
            "13.86, 19.8", \
            "27.72, 33.66" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.97, 7.92", \
            "4.95, 9.9", \
            "11.88, 17.82", \
            "24.75, 29.7" \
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
            "7.2, 12.6", \
            "9.9, 15.3", \
            "21.6, 27", \
            "36, 41.4" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "6.75, 12.15", \
            "9.45, 14.85", \
            "20.7, 26.1", \
            "35.1, 40.5" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.6, 9", \
            "5.4, 10.8", \
            "12.6, 18", \
            "25.2, 30.6" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.7, 7.2", \
            "4.5, 9", \
            "10.8, 16.2", \
            "22.5, 27" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_4x2) {
          values ( \
            "7.56, 13.23", \
            "10.395, 16.065", \
            "22.68, 28.35", \
            "37.8, 43.47" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.0875, 12.7575", \
            "9.9225, 15.5925", \
            "21.735, 27.405", \
            "36.855, 42.525" \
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
            "9, 14.4", \
            "11.7, 17.1", \
            "23.4, 28.8", \
            "37.8, 43.2" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.1, 13.5", \
            "10.8, 16.2", \
            "22.5, 27.9", \
            "36.9, 42.3" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.6, 9", \
            "5.4, 10.8", \
            "12.6, 18", \
            "25.2, 30.6" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.7, 7.2", \
            "4.5, 9", \
            "10.8, 16.2", \
            "22.5, 27" \
          );
        }
      }
    }
  }
}
