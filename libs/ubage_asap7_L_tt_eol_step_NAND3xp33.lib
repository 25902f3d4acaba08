library (ubage_asap7_L_tt_eol_step) {
  comment : "written by ubage build: end-of-life tt_eol_step view of ASAP7 L cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: the reference, threshold shifts stepped in log time with the stress transient rerun at each step. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
  power_lut_template (power_template_7x7_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NAND3xp33_ASAP7_75t_L) {
    area : 0.0729;
    cell_leakage_power : 154.549;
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
      value : 56.4223;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.5668;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 82.3202;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 184.968;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 88.8621;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 209.402;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 229.645;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 305.204;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 154.549;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52297;
      rise_capacitance : 0.52297;
      fall_capacitance : 0.522233;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.478639;
      rise_capacitance : 0.478639;
      fall_capacitance : 0.469177;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49069;
      rise_capacitance : 0.49069;
      fall_capacitance : 0.480503;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B & C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.75712, 8.80975, 12.7733, 20.5221, 35.8943, 66.529, 127.736", \
            "8.09324, 10.1429, 14.1291, 21.9218, 37.3191, 67.9768, 129.215", \
            "10.6873, 12.957, 16.9323, 24.7488, 40.1755, 70.864, 132.107", \
            "14.3431, 17.4783, 22.5079, 30.5189, 45.9762, 76.6806, 137.936", \
            "19.665, 23.9164, 30.8113, 41.4396, 57.6965, 88.422, 149.675", \
            "27.6349, 33.3771, 42.7271, 57.3126, 79.2348, 112.089, 173.292", \
            "39.8397, 47.6568, 60.3305, 80.1272, 110.227, 154.799, 220.836" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.54212, 12.7896, 21.287, 38.2715, 72.2752, 140.253, 276.218", \
            "8.98583, 12.9887, 21.2839, 38.283, 72.2733, 140.228, 276.25", \
            "10.9799, 14.5807, 22.3211, 38.6064, 72.259, 140.23, 276.189", \
            "15.6512, 19.2178, 26.0991, 41.1938, 73.3605, 140.24, 276.23", \
            "22.5558, 27.4847, 35.5517, 49.3028, 79.1224, 142.976, 276.296", \
            "33.6775, 40.18, 50.8636, 67.792, 95.7828, 155.11, 282.141", \
            "52.0556, 60.9361, 75.046, 97.398, 132.227, 188.918, 306.909" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.84368, 10.4558, 15.5498, 25.6018, 45.604, 85.5254, 165.328", \
            "8.81516, 11.4371, 16.5627, 26.6505, 46.6741, 86.622, 166.437", \
            "10.7608, 13.5957, 18.7137, 28.82, 48.8707, 88.8286, 168.652", \
            "13.1418, 16.8864, 23.0687, 33.3138, 53.3561, 93.316, 173.13", \
            "15.9368, 20.8389, 28.9582, 41.8471, 62.5333, 102.424, 182.204", \
            "18.8247, 25.2429, 35.9116, 52.9633, 79.3887, 120.959, 200.573", \
            "20.872, 29.3476, 43.4058, 65.8272, 100.897, 154.466, 237.869" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5043, 18.024, 29.052, 51.1093, 95.2136, 183.464, 359.946", \
            "12.9849, 18.2142, 29.034, 51.109, 95.2187, 183.471, 359.9", \
            "15.0686, 19.9231, 30.0904, 51.371, 95.2205, 183.47, 359.962", \
            "19.876, 24.4397, 33.9372, 53.9662, 96.1303, 183.449, 359.933", \
            "25.5399, 31.8882, 43.0503, 62.0036, 101.839, 185.694, 359.913", \
            "36.3025, 43.6893, 56.6145, 79.1556, 118.111, 197.569, 364.789", \
            "55.0591, 64.4524, 80.0675, 106.337, 151.416, 230.366, 388.94" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.57586, 9.56777, 13.4734, 21.1954, 36.5578, 67.2355, 128.544", \
            "8.92974, 10.9356, 14.8624, 22.6079, 37.9882, 68.6694, 129.998", \
            "11.7142, 13.7844, 17.7168, 25.4803, 40.8782, 71.5712, 132.887", \
            "15.9219, 18.753, 23.4561, 31.3138, 46.7269, 77.4238, 138.733", \
            "22.0394, 25.8784, 32.3021, 42.4964, 58.525, 89.2181, 150.513", \
            "31.2627, 36.3952, 45.0629, 58.999, 80.3866, 112.958, 174.185", \
            "45.6995, 52.5705, 64.1588, 82.9058, 112.12, 156.067, 221.815" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0609, 14.3225, 22.8457, 39.9078, 74.0384, 142.264, 278.754", \
            "10.4705, 14.5366, 22.8863, 39.9175, 74.0334, 142.294, 278.747", \
            "12.3098, 16.0494, 23.8939, 40.2557, 74.0459, 142.292, 278.678", \
            "16.955, 20.4438, 27.5899, 42.8489, 75.1612, 142.296, 278.691", \
            "24.2854, 29.0053, 36.8285, 50.818, 80.8948, 144.998, 278.754", \
            "35.859, 42.1196, 52.4808, 69.1254, 97.4227, 157.106, 284.645", \
            "54.7648, 63.2005, 76.869, 98.9438, 133.685, 190.734, 309.475" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.67326, 11.242, 16.2924, 26.3048, 46.2856, 86.2067, 166", \
            "9.46801, 12.0508, 17.1278, 27.1708, 47.1613, 87.0843, 166.904", \
            "10.8493, 13.6515, 18.7489, 28.8236, 48.8396, 88.7734, 168.583", \
            "12.6523, 16.0024, 21.8558, 32.1718, 52.2146, 92.1698, 171.981", \
            "14.7246, 19.0698, 26.3066, 38.318, 59.0666, 99.0177, 178.825", \
            "16.4689, 22.2046, 31.7145, 46.9234, 71.3555, 112.906, 192.645", \
            "16.7301, 24.3119, 36.9203, 56.9508, 88.2001, 137.508, 220.625" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5357, 18.0364, 29.0548, 51.1025, 95.2308, 183.45, 359.942", \
            "12.8845, 18.2224, 29.0791, 51.1043, 95.2289, 183.476, 359.966", \
            "14.2785, 19.3702, 29.8889, 51.4259, 95.2229, 183.469, 359.959", \
            "18.0725, 22.8531, 32.5697, 53.2459, 96.0716, 183.479, 359.924", \
            "24.0095, 29.5599, 39.9619, 59.1934, 100.07, 185.313, 359.97", \
            "35.3131, 41.4446, 52.6276, 73.5102, 112.607, 193.761, 363.75", \
            "54.2752, 62.0106, 75.3601, 98.5739, 140.722, 219.182, 381.192" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.26242, 10.28, 14.2135, 21.9652, 37.3491, 68.052, 129.384", \
            "9.645, 11.675, 15.6257, 23.3897, 38.7886, 69.4739, 130.823", \
            "12.534, 14.556, 18.5126, 26.2883, 41.6916, 72.3829, 133.709", \
            "17.2047, 19.8644, 24.3597, 32.1685, 47.573, 78.2595, 139.567", \
            "23.9853, 27.5676, 33.6854, 43.551, 59.4227, 90.0917, 151.372", \
            "34.2216, 38.9636, 47.1565, 60.6094, 81.5582, 113.876, 175.083", \
            "50.5204, 56.7197, 67.4997, 85.4151, 113.934, 157.303, 222.764" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6676, 15.9063, 24.3994, 41.4118, 75.5441, 143.816, 280.302", \
            "12.0434, 16.114, 24.4445, 41.4358, 75.5445, 143.795, 280.263", \
            "13.7673, 17.54, 25.4204, 41.7934, 75.5565, 143.808, 280.289", \
            "18.363, 21.8069, 29.0129, 44.3469, 76.704, 143.839, 280.26", \
            "26.0833, 30.5434, 38.124, 52.1881, 82.3974, 146.567, 280.388", \
            "38.1611, 44.1453, 54.0896, 70.5112, 98.7891, 158.656, 286.256", \
            "57.6959, 65.709, 79.0012, 100.595, 134.977, 191.946, 311.077" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.06293, 11.6257, 16.6718, 26.6882, 46.6713, 86.5871, 166.39", \
            "9.7365, 12.3199, 17.3954, 27.4355, 47.4187, 87.3619, 167.184", \
            "10.7366, 13.4596, 18.5493, 28.6301, 48.6631, 88.623, 168.43", \
            "11.9083, 14.9355, 20.5082, 30.7851, 50.8266, 90.7939, 170.588", \
            "13.1096, 16.8232, 23.2376, 34.5571, 55.1869, 95.1352, 174.947", \
            "13.3116, 18.2747, 26.4644, 39.8646, 62.7656, 104.039, 183.747", \
            "10.9452, 17.5558, 28.4729, 45.8025, 73.2623, 119.302, 201.823" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5322, 18.0384, 29.0519, 51.1058, 95.223, 183.456, 359.946", \
            "12.7039, 18.1108, 29.0691, 51.1022, 95.2317, 183.474, 359.902", \
            "13.554, 18.8193, 29.5595, 51.3128, 95.2304, 183.476, 359.951", \
            "16.1025, 21.1303, 31.2848, 52.504, 95.8307, 183.511, 359.972", \
            "21.1401, 26.363, 36.5836, 56.6365, 98.5236, 184.84, 360.125", \
            "31.9126, 37.2549, 47.4968, 67.746, 107.586, 190.726, 362.89", \
            "51.2795, 57.5983, 68.8934, 89.8036, 130.074, 209.524, 375.134" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.276992, 0.284303, 0.291115, 0.296098, 0.297052, 0.300808, 0.303411", \
            "0.269094, 0.276081, 0.284497, 0.292217, 0.297432, 0.300118, 0.29928", \
            "0.264691, 0.269531, 0.277198, 0.285863, 0.293538, 0.299242, 0.298592", \
            "0.272521, 0.272949, 0.275649, 0.281745, 0.289209, 0.294623, 0.297552", \
            "0.305689, 0.300358, 0.29477, 0.291293, 0.292063, 0.295332, 0.298419", \
            "0.388024, 0.376598, 0.360476, 0.341631, 0.325254, 0.31427, 0.309586", \
            "0.567931, 0.549844, 0.521836, 0.483198, 0.437784, 0.393857, 0.359335" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0366157, -0.0325495, -0.0288194, -0.0260588, -0.0244206, -0.0234937, -0.0230295", \
            "-0.0423757, -0.0379506, -0.0329938, -0.0288693, -0.0260125, -0.0243481, -0.0234579", \
            "-0.0445681, -0.0416744, -0.0373068, -0.0323303, -0.0283669, -0.0256792, -0.0241876", \
            "-0.0362886, -0.0370425, -0.036318, -0.0336518, -0.030098, -0.0269891, -0.0250282", \
            "-0.00564399, -0.011639, -0.0181558, -0.023089, -0.0250953, -0.0249632, -0.0240956", \
            "0.0713883, 0.0583319, 0.0410273, 0.0218769, 0.00478878, -0.0072622, -0.0144231", \
            "0.243937, 0.221985, 0.189706, 0.148385, 0.10316, 0.0612789, 0.0287564" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.336477, 0.340486, 0.344132, 0.346215, 0.349021, 0.350786, 0.352742", \
            "0.330206, 0.334984, 0.339624, 0.343657, 0.347544, 0.349752, 0.351372", \
            "0.326982, 0.330807, 0.335105, 0.340336, 0.345077, 0.348678, 0.349735", \
            "0.335274, 0.33602, 0.336789, 0.339542, 0.343647, 0.347544, 0.349485", \
            "0.368753, 0.364726, 0.358486, 0.353206, 0.350713, 0.350867, 0.351601", \
            "0.452629, 0.44308, 0.42691, 0.407205, 0.388106, 0.37373, 0.364815", \
            "0.636832, 0.621345, 0.593836, 0.554243, 0.506219, 0.45843, 0.419477" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0304942, -0.0282058, -0.0261659, -0.024619, -0.0237107, -0.0231923, -0.0229449", \
            "-0.0349076, -0.0320921, -0.0289654, -0.0264513, -0.0247319, -0.0237093, -0.023207", \
            "-0.0382935, -0.0357667, -0.0324348, -0.0290076, -0.0264407, -0.0247072, -0.0237192", \
            "-0.0348413, -0.0342661, -0.0327673, -0.0303625, -0.0276817, -0.0256066, -0.0242945", \
            "-0.0111813, -0.0150401, -0.0190095, -0.0219283, -0.0232041, -0.0233408, -0.0229885", \
            "0.0618738, 0.0499857, 0.0347354, 0.0185674, 0.00436262, -0.00617151, -0.0132297", \
            "0.236409, 0.214628, 0.182596, 0.142187, 0.099426, 0.060548, 0.0299417" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "0.396123, 0.399998, 0.401805, 0.404387, 0.406556, 0.408129, 0.410588", \
            "0.391912, 0.395972, 0.398948, 0.402003, 0.404937, 0.406814, 0.410782", \
            "0.390563, 0.39415, 0.396731, 0.399935, 0.403513, 0.406943, 0.408416", \
            "0.399803, 0.401375, 0.400756, 0.401759, 0.403966, 0.406739, 0.408778", \
            "0.433738, 0.431298, 0.424552, 0.417805, 0.413509, 0.411956, 0.411906", \
            "0.519287, 0.511325, 0.494857, 0.474294, 0.453616, 0.437032, 0.426717", \
            "0.70938, 0.695069, 0.666771, 0.625667, 0.575337, 0.524833, 0.483285" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0303097, -0.0280548, -0.0260654, -0.0245788, -0.0236602, -0.0231789, -0.023153", \
            "-0.0347046, -0.031966, -0.0288486, -0.0263738, -0.0246408, -0.0236841, -0.0231921", \
            "-0.0386741, -0.036031, -0.0325722, -0.0291395, -0.026445, -0.0246994, -0.0237298", \
            "-0.0373696, -0.0362411, -0.0341182, -0.031152, -0.0281098, -0.0258767, -0.0244837", \
            "-0.0181898, -0.020657, -0.0229818, -0.0243692, -0.0244394, -0.0238543, -0.0232505", \
            "0.0502044, 0.0401662, 0.0273219, 0.0138263, 0.0020068, -0.00693692, -0.0130965", \
            "0.228548, 0.207469, 0.176643, 0.138205, 0.0977952, 0.061377, 0.0322852" \
          );
        }
      }
    }
  }
}
