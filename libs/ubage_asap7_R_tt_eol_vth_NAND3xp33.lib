library (ubage_asap7_R_tt_eol_vth) {
  comment : "written by ubage build: end-of-life tt_eol_vth view of ASAP7 R cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 1, one-shot threshold shifts from the fresh stress transient. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 25.007;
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
      value : 17.9116;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 18.0479;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19.9511;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.3432;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 21.1426;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 28.7549;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 33.1776;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.7275;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.007;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50423;
      rise_capacitance : 0.50423;
      fall_capacitance : 0.503347;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.458883;
      rise_capacitance : 0.458883;
      fall_capacitance : 0.445701;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47127;
      rise_capacitance : 0.47127;
      fall_capacitance : 0.457019;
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
            "8.16112, 10.6518, 15.4651, 24.9123, 43.6784, 81.1126, 155.966", \
            "9.6962, 12.2108, 17.0702, 26.5694, 45.3632, 82.8234, 157.678", \
            "12.9375, 15.4394, 20.326, 29.8817, 48.7271, 86.2155, 161.067", \
            "18.264, 21.678, 26.9674, 36.5584, 55.4763, 93.0083, 167.893", \
            "25.9267, 30.9709, 38.7045, 50.0467, 69.0393, 106.666, 181.551", \
            "36.7837, 44.2725, 55.775, 72.4828, 96.0761, 134.001, 209.034", \
            "52.1969, 63.083, 80.088, 104.979, 139.847, 188.072, 263.93" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.1474, 15.2089, 25.3215, 45.5631, 86.02, 166.993, 328.851", \
            "10.2342, 15.2094, 25.3291, 45.5645, 86.0496, 167.015, 328.851", \
            "11.691, 16.1711, 25.6961, 45.5537, 86.0276, 166.984, 328.932", \
            "16.316, 20.0614, 28.5406, 47.0631, 86.2282, 167.017, 328.877", \
            "24.604, 29.4771, 37.262, 53.6468, 90.0485, 167.796, 328.954", \
            "37.1162, 44.2642, 55.2414, 71.7879, 104.171, 176.228, 330.841", \
            "55.8121, 66.5691, 82.6208, 106.336, 140.844, 205.159, 348.545" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0004, 13.3137, 19.7928, 32.6169, 58.1614, 109.188, 211.198", \
            "11.1885, 14.5401, 21.0727, 33.941, 59.5093, 110.557, 212.584", \
            "13.8026, 17.151, 23.7225, 36.6482, 62.2625, 113.317, 215.369", \
            "18.2197, 22.3964, 29.1954, 42.1465, 67.8171, 118.915, 220.977", \
            "24.0491, 29.885, 39.1332, 53.3439, 79.0293, 130.173, 232.223", \
            "31.3304, 39.5815, 52.6562, 72.3879, 101.668, 152.815, 254.88", \
            "39.83, 51.3807, 69.8303, 97.7962, 138.723, 198.299, 300.388" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.7153, 21.3459, 34.6082, 61.1449, 114.194, 220.342, 432.608", \
            "14.7215, 21.3349, 34.6052, 61.1338, 114.212, 220.357, 432.567", \
            "16.1215, 22.1911, 34.8665, 61.1395, 114.209, 220.342, 432.622", \
            "20.3904, 25.8478, 37.4851, 62.3395, 114.252, 220.329, 432.625", \
            "27.5082, 34.4699, 45.5261, 68.3908, 117.412, 220.638, 432.62", \
            "38.4814, 47.0342, 61.3489, 84.9776, 130.323, 227.663, 433.412", \
            "56.2091, 67.6172, 85.8957, 115.378, 163.668, 254.327, 448.067" \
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
            "9.08511, 11.5069, 16.266, 25.6971, 44.4669, 81.9616, 156.922", \
            "10.6648, 13.1134, 17.9084, 27.3603, 46.1512, 83.6483, 158.616", \
            "13.9393, 16.4005, 21.2252, 30.7179, 49.5357, 87.0518, 161.999", \
            "19.8575, 22.9181, 27.9437, 37.4741, 56.3417, 93.8696, 168.84", \
            "28.508, 33.0068, 40.1764, 51.0478, 69.9879, 107.589, 182.531", \
            "40.8377, 47.5223, 58.1844, 74.1333, 97.1762, 135.006, 210.069", \
            "58.3274, 68.1089, 83.9035, 107.681, 141.674, 189.274, 265.062" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6335, 16.7099, 26.867, 47.1744, 87.8089, 169.03, 331.414", \
            "11.7188, 16.7203, 26.8652, 47.1822, 87.8056, 169.004, 331.45", \
            "12.9982, 17.6314, 27.255, 47.1875, 87.8119, 169.045, 331.489", \
            "17.2267, 21.2672, 29.9739, 48.7132, 88.0662, 169.004, 331.39", \
            "25.7404, 30.5274, 38.4403, 55.1164, 91.8242, 169.893, 331.494", \
            "38.776, 45.6295, 56.3664, 73.0221, 105.78, 178.268, 333.546", \
            "58.245, 68.4716, 84.1467, 107.642, 142.085, 207.082, 351.055" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9793, 14.232, 20.6602, 33.4469, 58.9691, 109.986, 211.993", \
            "12.1952, 15.4746, 21.9405, 34.76, 60.286, 111.31, 213.332", \
            "14.4904, 17.7801, 24.2713, 37.1198, 62.693, 113.696, 215.718", \
            "18.2941, 22.1422, 28.9202, 41.8104, 67.4216, 118.483, 220.544", \
            "23.8803, 28.8786, 37.1729, 51.1968, 76.8848, 128.004, 230.071", \
            "30.8279, 38.041, 49.4661, 67.1426, 95.6893, 147.057, 249.187", \
            "38.4254, 48.9169, 65.4497, 90.2739, 127.034, 184.703, 287.42" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.7224, 21.3546, 34.6108, 61.1404, 114.206, 220.321, 432.612", \
            "14.7506, 21.3615, 34.6157, 61.14, 114.197, 220.347, 432.639", \
            "15.5822, 21.9463, 34.8544, 61.1509, 114.218, 220.318, 432.619", \
            "18.3596, 24.2448, 36.5726, 62.1017, 114.344, 220.335, 432.625", \
            "24.207, 30.7303, 42.2934, 66.2055, 116.623, 220.811, 432.645", \
            "34.5693, 42.0384, 55.2764, 78.89, 125.842, 225.764, 433.666", \
            "52.806, 62.1503, 77.736, 104.746, 152.2, 245.198, 444.045" \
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
            "9.87305, 12.3293, 17.1352, 26.6106, 45.4261, 82.959, 157.959", \
            "11.493, 13.9666, 18.7907, 28.2751, 47.0969, 84.632, 159.634", \
            "14.8137, 17.3041, 22.1527, 31.6611, 50.496, 88.0337, 163.017", \
            "21.1482, 24.0057, 28.9298, 38.4739, 57.3387, 94.8743, 169.865", \
            "30.6295, 34.7972, 41.5808, 52.1137, 71.0463, 108.633, 183.583", \
            "44.2059, 50.3855, 60.4351, 75.7952, 98.3524, 136.108, 211.163", \
            "63.4421, 72.4706, 87.3702, 110.269, 143.511, 190.54, 266.222" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2114, 18.2622, 28.3789, 48.6501, 89.2701, 170.51, 333.037", \
            "13.2681, 18.2577, 28.377, 48.6691, 89.2842, 170.532, 333.059", \
            "14.3944, 19.0904, 28.751, 48.6967, 89.2622, 170.54, 333.063", \
            "18.2893, 22.485, 31.3449, 50.1551, 89.5691, 170.537, 333.024", \
            "26.9069, 31.4941, 39.4371, 56.4282, 93.2521, 171.438, 333.052", \
            "40.4068, 46.9608, 57.4182, 73.9351, 107.001, 179.725, 335.157", \
            "60.6706, 70.469, 85.7608, 108.788, 143.116, 208.429, 352.572" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4721, 14.735, 21.1693, 33.9509, 59.4872, 110.484, 212.497", \
            "12.6363, 15.9164, 22.3754, 35.2006, 60.7393, 111.742, 213.757", \
            "14.6791, 17.9661, 24.4517, 37.2953, 62.8501, 113.843, 215.881", \
            "17.9263, 21.5494, 28.2475, 41.1288, 66.7404, 117.814, 219.787", \
            "22.8686, 27.1552, 34.769, 48.492, 74.1908, 125.314, 227.398", \
            "29.4682, 35.3552, 44.9941, 60.9767, 88.7921, 140.223, 242.349", \
            "36.4445, 45.3095, 59.1857, 80.2358, 113.303, 169.419, 272.261" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.7237, 21.3486, 34.6184, 61.1374, 114.198, 220.361, 432.644", \
            "14.7326, 21.3597, 34.6167, 61.1467, 114.218, 220.331, 432.621", \
            "15.1908, 21.68, 34.7462, 61.1535, 114.212, 220.353, 432.594", \
            "16.8827, 23.0566, 35.8198, 61.7704, 114.335, 220.356, 432.623", \
            "20.9912, 27.3773, 39.5423, 64.4888, 115.957, 220.775, 432.593", \
            "29.4644, 36.3527, 49.1252, 73.472, 122.288, 224.368, 433.647", \
            "46.0393, 54.017, 68.1924, 93.6545, 141.731, 238.17, 441.418" \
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
            "0.27347, 0.279841, 0.285416, 0.286644, 0.290795, 0.29184, 0.290589", \
            "0.264892, 0.272263, 0.280034, 0.286055, 0.289741, 0.289477, 0.289456", \
            "0.255553, 0.262363, 0.27145, 0.279869, 0.286598, 0.290337, 0.289681", \
            "0.249782, 0.254187, 0.261583, 0.271198, 0.28021, 0.287152, 0.288231", \
            "0.251903, 0.252818, 0.255862, 0.262654, 0.272098, 0.280408, 0.286315", \
            "0.267221, 0.264722, 0.262533, 0.262462, 0.266812, 0.274543, 0.282014", \
            "0.307281, 0.301222, 0.292809, 0.283928, 0.277578, 0.276439, 0.28005" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0315987, -0.0281559, -0.0252799, -0.0232787, -0.0221091, -0.0214471, -0.021118", \
            "-0.0379208, -0.0334158, -0.0289874, -0.0256084, -0.0233362, -0.0221068, -0.0213542", \
            "-0.0445299, -0.0399685, -0.0344334, -0.0292807, -0.0256499, -0.0233314, -0.0220831", \
            "-0.0485136, -0.0454634, -0.0405525, -0.0346694, -0.0292774, -0.0255556, -0.023371", \
            "-0.0464803, -0.0458813, -0.0437944, -0.0395185, -0.0339401, -0.0288143, -0.025323", \
            "-0.0331853, -0.0356422, -0.0378282, -0.0383518, -0.0361151, -0.0318854, -0.0277204", \
            "0.0030476, -0.00352153, -0.0117362, -0.020094, -0.0263192, -0.0286156, -0.0275206" \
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
            "0.322991, 0.326817, 0.329418, 0.331521, 0.333275, 0.335498, 0.330688", \
            "0.316783, 0.321452, 0.325677, 0.329371, 0.332053, 0.334086, 0.334893", \
            "0.309642, 0.314766, 0.320005, 0.32523, 0.329794, 0.332956, 0.333772", \
            "0.305104, 0.309064, 0.313795, 0.319932, 0.325877, 0.330727, 0.334416", \
            "0.307441, 0.309343, 0.311215, 0.315358, 0.321253, 0.326977, 0.331502", \
            "0.322412, 0.321718, 0.319436, 0.318345, 0.32029, 0.32478, 0.32931", \
            "0.361803, 0.358007, 0.35029, 0.341458, 0.333901, 0.330365, 0.331227" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0264199, -0.0247154, -0.0232678, -0.0221503, -0.0215247, -0.021234, -0.0207674", \
            "-0.0299894, -0.0275241, -0.0253071, -0.0234892, -0.0222559, -0.0215695, -0.0212269", \
            "-0.0341969, -0.0315314, -0.028443, -0.0255776, -0.0236172, -0.0223043, -0.0215749", \
            "-0.0377605, -0.035601, -0.0324334, -0.0289168, -0.0259625, -0.0236622, -0.0224136", \
            "-0.0388593, -0.0376325, -0.0355421, -0.0323627, -0.0287816, -0.0256587, -0.0236661", \
            "-0.03308, -0.0335148, -0.0335698, -0.032662, -0.0305251, -0.0276215, -0.0250567", \
            "-0.00703337, -0.011284, -0.0161673, -0.0207497, -0.0238895, -0.0249718, -0.0243585" \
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
            "0.373558, 0.377636, 0.379538, 0.381378, 0.383676, 0.384954, 0.38768", \
            "0.369432, 0.373734, 0.376599, 0.379383, 0.381361, 0.384429, 0.386477", \
            "0.364857, 0.369629, 0.372948, 0.376709, 0.380363, 0.382757, 0.385257", \
            "0.362228, 0.366568, 0.369464, 0.373632, 0.377949, 0.381767, 0.385552", \
            "0.365337, 0.368606, 0.36962, 0.371891, 0.375862, 0.380167, 0.384183", \
            "0.380127, 0.381319, 0.379129, 0.377535, 0.377776, 0.380381, 0.383845", \
            "0.418707, 0.416977, 0.409937, 0.401451, 0.393669, 0.388698, 0.387634" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0262849, -0.0246095, -0.0232008, -0.0221335, -0.0217567, -0.0212253, -0.0210551", \
            "-0.0297731, -0.0273529, -0.0251891, -0.0234204, -0.0225181, -0.021582, -0.0212174", \
            "-0.0339057, -0.0313426, -0.0282795, -0.0255435, -0.0237423, -0.0222553, -0.0215332", \
            "-0.0375369, -0.03535, -0.0322486, -0.0287372, -0.0256634, -0.0236099, -0.022426", \
            "-0.03934, -0.0379657, -0.0356931, -0.0324133, -0.0287979, -0.0256511, -0.023655", \
            "-0.0361498, -0.0359728, -0.0353163, -0.0337563, -0.0310889, -0.0278866, -0.0252008", \
            "-0.0166237, -0.0192557, -0.0222378, -0.0248737, -0.0263725, -0.0262274, -0.0249089" \
          );
        }
      }
    }
  }
}
