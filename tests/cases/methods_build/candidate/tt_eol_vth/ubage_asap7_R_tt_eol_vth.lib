/* written by tests/cases/methods_libs.py */
library (ubage_asap7_R_tt_eol_vth) {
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
            "6.48, 12.96", \
            "9.72, 16.2", \
            "21.6, 24", \
            "37.8, 123" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.94, 11.88", \
            "8.64, 15.12", \
            "19.44, 25.92", \
            "32.4, 38.88" \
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
            "7.56, 14.04", \
            "10.8, 17.28", \
            "23.76, 30.24", \
            "41.04, 47.52" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.3892, 10.8", \
            "5.4, 12.96", \
            "16.2, 22.68", \
            "29.16, 35.64" \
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
            "8.316, 15.444", \
            "11.88, 19.008", \
            "26.136, 33.264", \
            "45.144, 52.272" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.92812, 11.88", \
            "5.94, 14.256", \
            "17.82, 24.948", \
            "32.076, 39.204" \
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
            "8.64, 15.12", \
            "11.88, 18.36", \
            "25.92, 32.4", \
            "43.2, 49.68" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.1, 14.58", \
            "11.34, 17.82", \
            "24.84, 31.32", \
            "42.12, 48.6" \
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
            "9.072, 15.876", \
            "12.474, 19.278", \
            "27.216, 34.02", \
            "45.36, 52.164" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.505, 15.309", \
            "11.907, 18.711", \
            "26.082, 32.886", \
            "44.226, 51.03" \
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
            "10.8, 17.28", \
            "14.04, 20.52", \
            "28.08, 34.56", \
            "45.36, 51.84" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "9.72, 16.2", \
            "12.96, 19.44", \
            "27, 33.48", \
            "44.28, 50.76" \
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
