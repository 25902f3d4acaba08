/* written by tests/cases/methods_libs.py */
library (ubage_asap7_R_tt_eol_step) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_4x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160, 320");
    index_2 ("1, 5");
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
            "6.6, 13.2", \
            "9.9, 16.5", \
            "22, 28.6", \
            "38.5, 45.1" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "6.05, 12.1", \
            "8.8, 15.4", \
            "19.8, 26.4", \
            "33, 39.6" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.2, 10.5", \
            "6.3, 12.6", \
            "14.7, 21", \
            "29.4, 35.7" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.15, 8.4", \
            "5.25, 10.5", \
            "12.6, 18.9", \
            "26.25, 31.5" \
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
            "7.7, 14.3", \
            "11, 17.6", \
            "24.2, 30.8", \
            "41.8, 48.4" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.489, 11", \
            "5.5, 13.2", \
            "16.5, 23.1", \
            "29.7, 36.3" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.2, 10.5", \
            "6.3, 12.6", \
            "14.7, 21", \
            "29.4, 35.7" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.15, 8.4", \
            "5.25, 10.5", \
            "12.6, 18.9", \
            "26.25, 31.5" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "8.47, 15.73", \
            "12.1, 19.36", \
            "26.62, 33.88", \
            "45.98, 53.24" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "6.0379, 12.1", \
            "6.05, 14.52", \
            "18.15, 25.41", \
            "32.67, 39.93" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.62, 11.55", \
            "6.93, 13.86", \
            "16.17, 23.1", \
            "32.34, 39.27" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.465, 9.24", \
            "5.775, 11.55", \
            "13.86, 20.79", \
            "28.875, 34.65" \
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
            "8.8, 15.4", \
            "12.1, 20.4", \
            "26.4, 33", \
            "44, 50.6" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.25, 14.85", \
            "11.55, 18.15", \
            "25.3, 31.9", \
            "42.9, 49.5" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.2, 10.5", \
            "6.3, 12.6", \
            "14.7, 21", \
            "29.4, 35.7" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.15, 8.4", \
            "5.25, 10.5", \
            "12.6, 18.9", \
            "26.25, 31.5" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_4x2) {
          values ( \
            "9.24, 16.17", \
            "12.705, 19.635", \
            "27.72, 34.65", \
            "46.2, 53.13" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.6625, 15.5925", \
            "12.1275, 19.0575", \
            "26.565, 33.495", \
            "45.045, 51.975" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.41, 11.025", \
            "6.615, 13.23", \
            "15.435, 22.05", \
            "30.87, 37.485" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.3075, 8.82", \
            "5.5125, 11.025", \
            "13.23, 19.845", \
            "27.5625, 33.075" \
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
            "11, 17.6", \
            "14.3, 20.9", \
            "28.6, 35.2", \
            "46.2, 52.8" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "9.9, 16.5", \
            "13.2, 19.8", \
            "27.5, 34.1", \
            "45.1, 51.7" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.2, 10.5", \
            "6.3, 12.6", \
            "14.7, 21", \
            "29.4, 35.7" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.15, 8.4", \
            "5.25, 10.5", \
            "12.6, 18.9", \
            "26.25, 31.5" \
          );
        }
      }
    }
  }
}
