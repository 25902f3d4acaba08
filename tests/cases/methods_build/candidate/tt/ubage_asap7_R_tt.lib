/* written by tests/cases/methods_libs.py */
library (ubage_asap7_R_tt) {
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
            "6, 12", \
            "9, 15", \
            "20, 26", \
            "35, 41" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.5, 11", \
            "8, 14", \
            "18, 24", \
            "30, 36" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4, 10", \
            "6, 12", \
            "14, 20", \
            "28, 34" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3, 8", \
            "5, 10", \
            "12, 18", \
            "25, 30" \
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
            "7, 13", \
            "10, 16", \
            "22, 28", \
            "38, 44" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "4.99, 10", \
            "5, 12", \
            "15, 21", \
            "27, 33" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4, 10", \
            "6, 12", \
            "14, 20", \
            "28, 34" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3, 8", \
            "5, 10", \
            "12, 18", \
            "25, 30" \
          );
        }
      }
      timing () {
        related_pin : "B";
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
            "4.4, 11", \
            "6.6, 13.2", \
            "15.4, 22", \
            "30.8, 37.4" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.3, 8.8", \
            "5.5, 11", \
            "13.2, 19.8", \
            "27.5, 33" \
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
            "8, 14", \
            "11, 17", \
            "24, 30", \
            "40, 46" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.5, 13.5", \
            "10.5, 16.5", \
            "23, 29", \
            "39, 45" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4, 10", \
            "6, 12", \
            "14, 20", \
            "28, 34" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3, 8", \
            "5, 10", \
            "12, 18", \
            "25, 30" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_4x2) {
          values ( \
            "8.4, 14.7", \
            "11.55, 17.85", \
            "25.2, 31.5", \
            "42, 48.3" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.875, 14.175", \
            "11.025, 17.325", \
            "24.15, 30.45", \
            "40.95, 47.25" \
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
            "10, 16", \
            "13, 19", \
            "26, 32", \
            "42, 48" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "9, 15", \
            "12, 18", \
            "25, 31", \
            "41, 47" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4, 10", \
            "6, 12", \
            "14, 20", \
            "28, 34" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3, 8", \
            "5, 10", \
            "12, 18", \
            "25, 30" \
          );
        }
      }
    }
  }
}
