/* written by tests/cases/methods_libs.py */
library (ubage_asap7_L_tt_eol_vth) {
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
            "5.832, 11.664", \
            "8.748, 14.58", \
            "19.44, 25.272", \
            "34.02, 39.852" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.346, 10.692", \
            "7.776, 13.608", \
            "17.496, 23.328", \
            "29.16, 34.992" \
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
            "6.804, 12.636", \
            "9.72, 15.552", \
            "21.384, 27.216", \
            "36.936, 42.768" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "4.85028, 9.72", \
            "4.86, 11.664", \
            "14.58, 20.412", \
            "26.244, 32.076" \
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
            "7.4844, 13.8996", \
            "10.692, 17.1072", \
            "23.5224, 29.9376", \
            "40.6296, 47.0448" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "5.335308, 10.692", \
            "5.346, 12.8304", \
            "16.038, 22.4532", \
            "28.8684, 35.2836" \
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
            "7.776, 13.608", \
            "10.692, 16.524", \
            "23.328, 29.16", \
            "38.88, 44.712" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.29, 13.122", \
            "10.206, 16.038", \
            "22.356, 28.188", \
            "37.908, 43.74" \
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
            "8.1648, 14.2884", \
            "11.2266, 17.3502", \
            "24.4944, 30.618", \
            "40.824, 46.9476" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "7.6545, 13.7781", \
            "10.7163, 16.8399", \
            "23.4738, 29.5974", \
            "39.8034, 45.927" \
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
            "9.72, 15.552", \
            "12.636, 18.468", \
            "25.272, 31.104", \
            "40.824, 46.656" \
          );
        }
        cell_fall (delay_4x2) {
          values ( \
            "8.748, 14.58", \
            "11.664, 17.496", \
            "24.3, 30.132", \
            "39.852, 45.684" \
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
