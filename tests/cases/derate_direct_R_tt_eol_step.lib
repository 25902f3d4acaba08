/* INVx1_ASAP7_75t_R alone, from the R tt_eol_step candidate library of a CI build */
library (ubage_asap7_R_tt_eol_step) {
  comment : "written by ubage build: end-of-life tt_eol_step view of ASAP7 R cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: the reference, threshold shifts stepped in log time with the stress transient rerun at each step. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_7x7_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  power_lut_template (power_template_7x7_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_7x7_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  power_lut_template (power_template_7x7_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 22.8263;
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      direction : input;
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 27.8546;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.7981;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 22.8263;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.608707;
      rise_capacitance : 0.608707;
      fall_capacitance : 0.607636;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.18829, 10.4081, 16.7169, 29.2202, 54.161, 103.989, 203.626", \
            "8.78381, 12.0182, 18.3579, 30.8893, 55.8408, 105.7, 205.333", \
            "12.0656, 15.3283, 21.6835, 34.2529, 59.2303, 109.091, 208.776", \
            "17.1403, 21.6805, 28.4209, 41.0146, 66.0362, 115.912, 215.578", \
            "24.3606, 31.1483, 40.8143, 54.6028, 79.6751, 129.596, 229.275", \
            "34.2842, 44.4989, 59.0072, 79.0198, 106.955, 157, 256.734", \
            "47.741, 62.7832, 84.5565, 114.621, 155.402, 211.663, 311.642" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.35418, 16.1087, 29.6178, 56.6357, 110.673, 218.702, 434.753", \
            "9.66822, 16.1624, 29.6167, 56.6381, 110.666, 218.729, 434.82", \
            "11.4171, 17.3271, 30.0236, 56.6303, 110.674, 218.75, 434.876", \
            "16.2785, 21.3093, 32.7822, 57.85, 110.721, 218.742, 434.91", \
            "24.3109, 30.8459, 41.2004, 63.8131, 113.579, 218.972, 434.882", \
            "36.6622, 46.2025, 59.8966, 81.0246, 125.932, 225.009, 435.449", \
            "55.0624, 69.5019, 89.6744, 118.091, 160.758, 250.172, 447.964" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.23136, 8.84005, 13.9614, 24.1305, 44.4383, 85.0199, 166.182", \
            "7.77076, 10.402, 15.5512, 25.7428, 46.0512, 86.6463, 167.803", \
            "10.6886, 13.5774, 18.7521, 28.9713, 49.3012, 89.8941, 171.069", \
            "14.8987, 19.0837, 25.1959, 35.4547, 55.8182, 96.4145, 177.594", \
            "20.747, 26.9167, 35.79, 48.381, 68.8668, 109.506, 190.644", \
            "28.5446, 37.6854, 50.8179, 69.1406, 94.7322, 135.679, 216.883", \
            "38.4891, 51.9201, 71.3678, 98.5375, 135.831, 187.41, 269.3" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.07885, 12.1812, 22.4091, 42.8434, 83.7087, 165.499, 329.038", \
            "7.53288, 12.3499, 22.4003, 42.8478, 83.7403, 165.479, 329.038", \
            "9.39743, 13.7081, 23.103, 42.9327, 83.7206, 165.523, 329.024", \
            "13.65, 17.8524, 26.2122, 44.6853, 84.0432, 165.467, 329.031", \
            "20.4062, 26.0313, 34.8143, 51.3312, 87.9099, 166.337, 328.971", \
            "31.2235, 39.059, 50.7784, 68.6917, 101.602, 174.417, 330.898", \
            "48.2515, 59.7759, 76.1551, 100.215, 136.522, 202.339, 347.383" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.240939, 0.247153, 0.25197, 0.25563, 0.254889, 0.257842, 0.2579", \
            "0.232509, 0.240074, 0.247082, 0.252568, 0.256918, 0.256953, 0.254471", \
            "0.225319, 0.231844, 0.240035, 0.246884, 0.252602, 0.255609, 0.258424", \
            "0.222846, 0.226208, 0.232318, 0.240252, 0.247202, 0.252751, 0.253376", \
            "0.228356, 0.227892, 0.229436, 0.234247, 0.24105, 0.247601, 0.252035", \
            "0.248788, 0.243599, 0.238972, 0.236662, 0.238383, 0.243844, 0.248934", \
            "0.299483, 0.288391, 0.274954, 0.261579, 0.251449, 0.24736, 0.248602" \
          );
        }
        fall_power (power_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.044867, -0.0395726, -0.0360266, -0.0337739, -0.0325473, -0.0319561, -0.0319591", \
            "-0.052671, -0.0456951, -0.039762, -0.0360653, -0.0337499, -0.0324884, -0.0318034", \
            "-0.0606499, -0.0534421, -0.045942, -0.0397698, -0.03602, -0.0337134, -0.0324784", \
            "-0.0652247, -0.0603478, -0.0531619, -0.0456086, -0.0395821, -0.0358727, -0.0337682", \
            "-0.0623312, -0.0614264, -0.0578946, -0.0516105, -0.0446548, -0.039149, -0.0356524", \
            "-0.0453237, -0.0495728, -0.0523976, -0.0519818, -0.0479956, -0.0425551, -0.0380783", \
            "0.000770174, -0.0107083, -0.0230249, -0.0335841, -0.0396808, -0.040525, -0.0382992" \
          );
        }
      }
    }
  }
}
