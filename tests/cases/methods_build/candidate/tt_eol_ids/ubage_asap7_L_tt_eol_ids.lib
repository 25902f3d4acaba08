/* written by tests/cases/methods_libs.py */
library (ubage_asap7_L_tt_eol_ids) {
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
            "5.994, 11.988", \
            "8.991, 14.985", \
            "19.98, 25.974", \
            "34.965, 40.959" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.4945, 10.989", \
            "7.992, 13.986", \
            "17.982, 23.976", \
            "29.97, 35.964" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.852, 9.63", \
            "5.778, 11.556", \
            "13.482, 19.26", \
            "26.964, 32.742" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.889, 7.704", \
            "4.815, 9.63", \
            "11.556, 17.334", \
            "24.075, 28.89" \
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
            "6.993, 12.987", \
            "9.99, 15.984", \
            "21.978, 27.972", \
            "37.962, 43.956" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "4.98501, 9.99", \
            "4.995, 11.988", \
            "14.985, 20.979", \
            "26.973, 32.967" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.852, 9.63", \
            "5.778, 11.556", \
            "13.482, 19.26", \
            "26.964, 32.742" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.889, 7.704", \
            "4.815, 9.63", \
            "11.556, 17.334", \
            "24.075, 28.89" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_4x2) {
          values ( \
            "7.6923, 14.2857", \
            "10.989, 17.5824", \
            "24.1758, 30.7692", \
            "41.7582, 48.3516" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.483511, 10.989", \
            "5.4945, 13.1868", \
            "16.4835, 23.0769", \
            "29.6703, 36.2637" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.2372, 10.593", \
            "6.3558, 12.7116", \
            "14.8302, 21.186", \
            "29.6604, 36.0162" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.1779, 8.4744", \
            "5.2965, 10.593", \
            "12.7116, 19.0674", \
            "26.4825, 31.779" \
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
            "7.992, 13.986", \
            "10.989, 19.125", \
            "23.976, 29.97", \
            "39.96, 45.954" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.4925, 13.4865", \
            "10.4895, 16.4835", \
            "22.977, 28.971", \
            "38.961, 44.955" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.852, 9.63", \
            "5.778, 11.556", \
            "13.482, 19.26", \
            "26.964, 32.742" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.889, 7.704", \
            "4.815, 9.63", \
            "11.556, 17.334", \
            "24.075, 28.89" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_4x2) {
          values ( \
            "8.3916, 14.6853", \
            "11.53845, 17.83215", \
            "25.1748, 31.4685", \
            "41.958, 48.2517" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.867125, 14.160825", \
            "11.013975, 17.307675", \
            "24.12585, 30.41955", \
            "40.90905, 47.20275" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "4.0446, 10.1115", \
            "6.0669, 12.1338", \
            "14.1561, 20.223", \
            "28.3122, 34.3791" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "3.03345, 8.0892", \
            "5.05575, 10.1115", \
            "12.1338, 18.2007", \
            "25.27875, 30.3345" \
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
            "9.99, 15.984", \
            "12.987, 18.981", \
            "25.974, 31.968", \
            "41.958, 47.952" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.991, 14.985", \
            "11.988, 17.982", \
            "24.975, 30.969", \
            "40.959, 46.953" \
          );
        }
        rise_transition (delay_4x2) {
          values ( \
            "3.852, 9.63", \
            "5.778, 11.556", \
            "13.482, 19.26", \
            "26.964, 32.742" \
          );
        }
        fall_transition (delay_4x2) {
          values ( \
            "2.889, 7.704", \
            "4.815, 9.63", \
            "11.556, 17.334", \
            "24.075, 28.89" \
          );
        }
      }
    }
  }
}
