library (ubage_asap7_R_tt_eol_dc) {
  comment : "written by ubage build: end-of-life tt_eol_dc view of ASAP7 R cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 3, BTI of DC stress at full gate drive with no recovery plus the one-shot HCI shift. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    cell_leakage_power : 21.4257;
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
      value : 17.1461;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 16.6999;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 18.7774;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 22.5814;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19.5392;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.5112;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 28.0045;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 24.1459;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 21.4257;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.501083;
      rise_capacitance : 0.501083;
      fall_capacitance : 0.500207;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45556;
      rise_capacitance : 0.45556;
      fall_capacitance : 0.442184;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.468463;
      rise_capacitance : 0.468463;
      fall_capacitance : 0.454027;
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
            "8.45948, 11.045, 16.0421, 25.8569, 45.369, 84.2801, 162.096", \
            "10.0353, 12.6483, 17.6965, 27.5659, 47.0962, 86.0603, 163.854", \
            "13.359, 15.9618, 21.0428, 30.9709, 50.5601, 89.5249, 167.351", \
            "19.0926, 22.5183, 27.8663, 37.8398, 57.4986, 96.518, 174.352", \
            "27.4462, 32.5502, 40.3318, 51.6934, 71.4316, 110.526, 188.413", \
            "39.4184, 47.1175, 58.8209, 75.6671, 99.3479, 138.629, 216.605", \
            "56.4453, 67.8829, 85.4981, 110.913, 146.152, 194.575, 272.993" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4825, 15.7148, 26.1705, 47.0805, 88.9145, 172.588, 339.922", \
            "10.514, 15.7114, 26.1711, 47.0933, 88.935, 172.612, 339.859", \
            "11.8382, 16.5294, 26.4345, 47.0952, 88.9268, 172.574, 339.948", \
            "16.2563, 20.1836, 29.057, 48.3194, 89.0543, 172.619, 339.952", \
            "24.8052, 29.5898, 37.4375, 54.4943, 92.3632, 173.135, 339.953", \
            "37.8802, 44.9428, 55.6743, 72.0551, 105.697, 180.696, 341.498", \
            "57.5436, 68.2428, 84.2303, 107.485, 141.565, 208.08, 357.454" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.325, 13.7376, 20.4178, 33.647, 60.0071, 112.666, 217.943", \
            "11.5518, 15.005, 21.7415, 35.0143, 61.3964, 114.077, 219.37", \
            "14.2343, 17.6934, 24.4694, 37.8023, 64.2341, 116.919, 222.238", \
            "18.9678, 23.1751, 30.0948, 43.4614, 69.953, 122.681, 228.005", \
            "25.3437, 31.2537, 40.5852, 54.9637, 81.4739, 134.254, 239.576", \
            "33.4675, 41.9399, 55.2315, 75.1693, 104.729, 157.514, 262.865", \
            "43.1182, 55.1897, 74.2448, 102.787, 144.199, 204.265, 309.594" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9904, 21.7741, 35.3403, 62.4736, 116.743, 225.289, 442.345", \
            "14.9578, 21.7625, 35.3374, 62.4715, 116.728, 225.261, 442.374", \
            "16.23, 22.4817, 35.519, 62.4671, 116.745, 225.29, 442.376", \
            "20.3435, 25.9602, 37.9251, 63.4488, 116.726, 225.268, 442.313", \
            "27.6974, 34.6427, 45.7327, 69.1401, 119.502, 225.44, 442.294", \
            "38.99, 47.5644, 61.7804, 85.4212, 131.832, 231.752, 442.873", \
            "57.2829, 68.83, 87.0652, 116.527, 164.674, 257.181, 456.314" \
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
            "9.39712, 11.912, 16.8554, 26.6488, 46.1528, 85.1097, 162.981", \
            "11.0207, 13.5631, 18.5402, 28.3615, 47.8803, 86.8416, 164.726", \
            "14.3813, 16.9374, 21.9476, 31.8105, 51.3622, 90.3315, 168.207", \
            "20.6499, 23.7228, 28.849, 38.7501, 58.3473, 97.3471, 175.221", \
            "30.0041, 34.5465, 41.7598, 52.6973, 72.3575, 111.41, 189.304", \
            "43.5219, 50.3782, 61.1882, 77.26, 100.38, 139.589, 217.55", \
            "62.8339, 73.0306, 89.3214, 113.554, 147.869, 195.664, 274.013" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.966, 17.2064, 27.6991, 48.671, 90.6572, 174.565, 342.259", \
            "12.0114, 17.212, 27.7062, 48.6916, 90.643, 174.543, 342.301", \
            "13.1582, 17.98, 28.0025, 48.6965, 90.6567, 174.567, 342.356", \
            "17.191, 21.3978, 30.5024, 49.9718, 90.7496, 174.559, 342.245", \
            "25.8255, 30.5409, 38.6096, 55.9681, 94.1137, 175.143, 342.358", \
            "39.3186, 46.0714, 56.6753, 73.3033, 107.272, 182.696, 343.911", \
            "59.7145, 69.9539, 85.5814, 108.6, 142.788, 209.918, 359.847" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2918, 14.6433, 21.2715, 34.4677, 60.8113, 113.455, 218.729", \
            "12.5592, 15.9409, 22.6073, 35.8355, 62.1764, 114.833, 220.12", \
            "14.9365, 18.3306, 25.0219, 38.276, 64.6625, 117.301, 222.592", \
            "18.9929, 22.9076, 29.8175, 43.1121, 69.5392, 122.234, 227.561", \
            "25.0747, 30.1181, 38.5261, 52.801, 79.294, 132.053, 237.377", \
            "32.8914, 40.2067, 51.7634, 69.6687, 98.7491, 151.674, 257.087", \
            "41.5949, 52.4473, 69.3917, 94.613, 131.884, 190.625, 296.437" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9967, 21.7788, 35.3388, 62.4747, 116.724, 225.281, 442.362", \
            "15.0149, 21.7812, 35.3394, 62.4657, 116.739, 225.291, 442.352", \
            "15.7654, 22.2946, 35.5314, 62.4764, 116.738, 225.289, 442.322", \
            "18.3705, 24.4445, 37.1342, 63.3156, 116.81, 225.249, 442.384", \
            "24.1905, 30.7913, 42.5919, 67.1865, 118.923, 225.598, 442.374", \
            "34.513, 42.0974, 55.4928, 79.4616, 127.612, 230.145, 443.14", \
            "52.851, 62.3943, 78.2211, 105.375, 153.308, 248.789, 452.846" \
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
            "10.2037, 12.7526, 17.7422, 27.5822, 47.123, 86.1103, 164.002", \
            "11.8676, 14.4341, 19.4417, 29.2916, 48.8447, 87.8249, 165.727", \
            "15.2765, 17.8612, 22.8935, 32.7708, 52.3344, 91.3164, 169.2", \
            "21.9177, 24.791, 29.8526, 39.7612, 59.3554, 98.3501, 176.223", \
            "32.1187, 36.318, 43.1402, 53.7739, 73.4222, 112.452, 190.328", \
            "46.9669, 53.25, 63.4258, 78.895, 101.522, 140.694, 218.614", \
            "68.278, 77.6307, 92.9309, 116.173, 149.69, 196.879, 275.149" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.5447, 18.7652, 29.2146, 50.1647, 92.0885, 176.016, 343.814", \
            "13.5688, 18.7541, 29.2185, 50.1685, 92.1257, 175.998, 343.842", \
            "14.5657, 19.451, 29.4874, 50.1679, 92.1091, 176.04, 343.864", \
            "18.2622, 22.6375, 31.867, 51.4089, 92.275, 175.986, 343.786", \
            "26.884, 31.445, 39.5971, 57.2708, 95.5416, 176.612, 343.871", \
            "40.7212, 47.2058, 57.5904, 74.2084, 108.457, 184.126, 345.411", \
            "61.7581, 71.5447, 86.7436, 109.457, 143.668, 211.2, 361.293" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.7729, 15.1349, 21.7737, 34.9602, 61.3008, 113.943, 219.217", \
            "12.9752, 16.3581, 23.0168, 36.2474, 62.5818, 115.24, 220.525", \
            "15.0834, 18.4709, 25.1589, 38.4119, 64.7815, 117.403, 222.698", \
            "18.4956, 22.2089, 29.0717, 42.3568, 68.785, 121.485, 226.728", \
            "23.743, 28.1013, 35.8796, 49.9504, 76.4298, 129.186, 234.536", \
            "30.9461, 36.8955, 46.6733, 62.9792, 91.4873, 144.466, 249.879", \
            "38.7933, 47.8321, 61.9368, 83.3298, 117.057, 174.546, 280.531" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.9962, 21.7707, 35.3414, 62.4661, 116.749, 225.263, 442.283", \
            "15.0058, 21.7815, 35.3434, 62.465, 116.731, 225.273, 442.319", \
            "15.4227, 22.0639, 35.4333, 62.4796, 116.726, 225.246, 442.385", \
            "17.0159, 23.3576, 36.4426, 63.0534, 116.826, 225.27, 442.387", \
            "21.0282, 27.5757, 40.0336, 65.5914, 118.317, 225.625, 442.369", \
            "29.3318, 36.3599, 49.4309, 74.2419, 124.325, 229.043, 443.165", \
            "45.6634, 53.8413, 68.3208, 94.2757, 143.301, 242.241, 450.437" \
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
            "0.272762, 0.278958, 0.284148, 0.287266, 0.289511, 0.291765, 0.285936", \
            "0.264294, 0.271588, 0.279143, 0.284921, 0.288394, 0.291038, 0.290225", \
            "0.254734, 0.261725, 0.270715, 0.278857, 0.285434, 0.286543, 0.288234", \
            "0.248026, 0.252754, 0.26055, 0.270263, 0.279123, 0.284563, 0.286724", \
            "0.247855, 0.249422, 0.253397, 0.260819, 0.271004, 0.279001, 0.284845", \
            "0.258037, 0.256526, 0.255767, 0.257529, 0.263568, 0.272513, 0.280001", \
            "0.287057, 0.282374, 0.276245, 0.270368, 0.26723, 0.269406, 0.276098" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0305629, -0.0272939, -0.0245839, -0.0226818, -0.0216146, -0.0210347, -0.0204518", \
            "-0.0366987, -0.0323232, -0.0280946, -0.0248695, -0.0227755, -0.0216182, -0.0210248", \
            "-0.0434354, -0.0388222, -0.0333733, -0.0284255, -0.0249775, -0.0227889, -0.021607", \
            "-0.0482176, -0.0448503, -0.0396972, -0.0337737, -0.0286106, -0.0249431, -0.0228695", \
            "-0.0482184, -0.0469992, -0.0441893, -0.0393048, -0.03342, -0.0282682, -0.0248367", \
            "-0.0395974, -0.0409976, -0.041791, -0.0407766, -0.0372061, -0.0321443, -0.0276179", \
            "-0.0138046, -0.0186369, -0.0244154, -0.0297637, -0.0328132, -0.0323437, -0.0293504" \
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
            "0.320769, 0.324544, 0.327095, 0.328999, 0.330806, 0.331826, 0.333", \
            "0.314697, 0.31917, 0.323222, 0.32699, 0.329638, 0.331753, 0.332374", \
            "0.307448, 0.312618, 0.317718, 0.323007, 0.327448, 0.329428, 0.331306", \
            "0.302195, 0.306426, 0.311345, 0.317595, 0.323491, 0.327812, 0.330271", \
            "0.302573, 0.304983, 0.307432, 0.312185, 0.318472, 0.324374, 0.329624", \
            "0.31292, 0.313052, 0.311923, 0.312358, 0.315604, 0.321123, 0.326507", \
            "0.342143, 0.339504, 0.33387, 0.327708, 0.323355, 0.322662, 0.325521" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0256882, -0.0240847, -0.0229082, -0.0216867, -0.0214667, -0.020718, -0.020686", \
            "-0.0290701, -0.0267343, -0.0247133, -0.0229272, -0.0221047, -0.0211849, -0.0208374", \
            "-0.0331482, -0.0305698, -0.0276, -0.0249063, -0.0232552, -0.0218231, -0.0211565", \
            "-0.0367971, -0.0346043, -0.0314852, -0.0280785, -0.0250946, -0.0231171, -0.0219553", \
            "-0.0386599, -0.0372605, -0.0349842, -0.0316913, -0.0281191, -0.0250807, -0.0231708", \
            "-0.0359623, -0.0357931, -0.0351184, -0.0334922, -0.0307483, -0.0275098, -0.0248208", \
            "-0.0194818, -0.0220578, -0.0248245, -0.0270994, -0.0280568, -0.0273581, -0.0255298" \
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
            "0.370117, 0.374248, 0.376148, 0.377268, 0.380194, 0.382164, 0.386031", \
            "0.36606, 0.370342, 0.373232, 0.376001, 0.378528, 0.381225, 0.382385", \
            "0.361393, 0.366165, 0.369558, 0.373374, 0.376952, 0.379302, 0.382715", \
            "0.35824, 0.362722, 0.36582, 0.369994, 0.374464, 0.378287, 0.382149", \
            "0.359787, 0.36345, 0.364891, 0.367576, 0.372155, 0.376447, 0.380548", \
            "0.370682, 0.37258, 0.371331, 0.370926, 0.372227, 0.375607, 0.379514", \
            "0.400438, 0.399729, 0.394404, 0.388241, 0.383104, 0.38059, 0.381582" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0255677, -0.0239922, -0.0226561, -0.0216634, -0.0211379, -0.0209284, -0.0206823", \
            "-0.028873, -0.0265745, -0.0245282, -0.0228698, -0.0217334, -0.021109, -0.0208316", \
            "-0.032872, -0.0303808, -0.0274484, -0.0248642, -0.0229996, -0.0217848, -0.0211171", \
            "-0.036513, -0.0343302, -0.0312817, -0.0278973, -0.024996, -0.0230595, -0.0219606", \
            "-0.0387237, -0.0372599, -0.0349073, -0.0315997, -0.0280597, -0.0250424, -0.023132", \
            "-0.0375147, -0.036985, -0.0359005, -0.0339315, -0.0309316, -0.0275486, -0.0248213", \
            "-0.0251736, -0.0266698, -0.0282242, -0.0292903, -0.0292954, -0.0279033, -0.0257209" \
          );
        }
      }
    }
  }
}
