/* written by tests/cases/derate_libs.py */
library (derate_fresh) {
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
      function : "Y";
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
      function : "Y";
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
            "5.01, 12", \
            "15, 21", \
            "27, 33" \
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
            "5.511, 13.2", \
            "16.5, 23.1", \
            "29.7, 36.3" \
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
      function : "Y";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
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
      }
    }
  }
}
