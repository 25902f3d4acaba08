/* written by tests/cases/derate_libs.py */
library (derate_aged) {
  comment : "written by ubage build: end-of-life tt_eol_step view of ASAP7 R cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: the reference, threshold shifts stepped in log time with the stress transient rerun at each step. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
            "6.3, 12.6", \
            "9.45, 15.75", \
            "21, 27.3", \
            "70, 82" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.72, 11.44", \
            "8.32, 14.56", \
            "18.72, 24.96", \
            "31.2, 37.44" \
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
            "7.21, 13.39", \
            "10.3, 16.48", \
            "22.66, 30.1", \
            "39.14, 45.32" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.3, 10.3", \
            "5.3, 12.36", \
            "15.45, 21.63", \
            "27.81, 33.99" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "7.854, 14.586", \
            "11.22, 17.952", \
            "24.684, 31.416", \
            "42.636, 49.368" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.59878, 11.22", \
            "5.62122, 13.464", \
            "16.83, 23.562", \
            "30.294, 37.026" \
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
            "8.16, 14.28", \
            "11.22, 20.4", \
            "24.48, 30.6", \
            "40.8, 46.92" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.575, 13.635", \
            "10.605, 16.665", \
            "23.23, 29.29", \
            "39.39, 45.45" \
          );
        }
      }
    }
  }
}
