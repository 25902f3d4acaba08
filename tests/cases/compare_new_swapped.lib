/* compare_new.lib with the larger cell_rise difference moved to (10, 0.72) */
library (compare_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72");
  }
  cell (INVx1_test) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.51;
      fall_capacitance : 0.4;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "10.4, 20.0", \
            "50.0, 105.0" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "8.0, 16.0", \
            "12.0, 24.6" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "9.0, 18.0", \
            "45.0, 90.0" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "7.0, 14.0", \
            "11.0, 22.0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "0.25, 0.26", \
            "0.27, 0.28" \
          );
        }
        fall_power (power_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "-0.04, -0.03", \
            "0.02, 0.011" \
          );
        }
      }
    }
  }
  cell (XNOR2_test) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.6;
      fall_capacitance : 0.55;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.62;
      fall_capacitance : 0.58;
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "15.0, 30.0", \
            "35.0, 70.0" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "14.0, 28.0", \
            "33.0, 66.0" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "12.0, 24.0", \
            "30.0, 60.6" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "11.0, 22.0", \
            "28.0, 56.0" \
          );
        }
      }
    }
  }
}
