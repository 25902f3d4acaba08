library (ubage_asap7_SL_tt_eol_step) {
  comment : "written by ubage build: end-of-life tt_eol_step view of ASAP7 SL cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: the reference, threshold shifts stepped in log time with the stress transient rerun at each step. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
  cell (NAND3xp33_ASAP7_75t_SL) {
    area : 0.0729;
    cell_leakage_power : 1391.04;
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
      value : 441.822;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 676.808;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 696.215;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1695.92;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 759.508;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1944.1;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2132.53;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2781.39;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1391.04;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.541513;
      rise_capacitance : 0.541513;
      fall_capacitance : 0.540893;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49663;
      rise_capacitance : 0.49663;
      fall_capacitance : 0.491996;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.510069;
      rise_capacitance : 0.510069;
      fall_capacitance : 0.50316;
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
            "5.87111, 7.64672, 11.0959, 17.843, 31.2164, 57.8585, 111.089", \
            "7.03822, 8.78502, 12.2251, 18.9883, 32.3742, 59.0396, 112.267", \
            "8.95971, 11.0943, 14.6252, 21.3624, 34.7426, 61.3955, 114.652", \
            "11.7369, 14.4383, 18.9803, 26.3246, 39.6282, 66.2359, 119.424", \
            "15.9474, 19.4583, 25.2869, 34.7129, 49.7159, 76.1543, 129.206", \
            "22.3145, 26.988, 34.6724, 46.895, 66.155, 96.4518, 149.186", \
            "32.1327, 38.4269, 48.6984, 64.9513, 90.056, 129.037, 189.92" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.5784, 11.3415, 18.8621, 33.9139, 64.0025, 124.194, 244.625", \
            "8.33606, 11.8198, 19.0352, 33.9164, 64.0055, 124.221, 244.592", \
            "10.6389, 13.7593, 20.4579, 34.6772, 64.1072, 124.224, 244.627", \
            "15.352, 18.8749, 24.888, 37.9787, 66.0313, 124.644, 244.634", \
            "23.5038, 27.63, 34.8589, 47.3513, 73.1949, 128.852, 245.669", \
            "38.2857, 43.5582, 52.2626, 67.0686, 92.2663, 143.637, 254.51", \
            "64.8929, 72.0029, 83.3135, 101.423, 131.269, 182.401, 284.612" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60422, 8.82164, 13.1494, 21.6791, 38.6385, 72.4819, 140.135", \
            "7.42612, 9.61805, 13.9425, 22.485, 39.4526, 73.31, 140.947", \
            "8.63265, 11.2821, 15.7197, 24.2239, 41.1729, 75.0012, 142.654", \
            "10.1196, 13.3077, 18.7899, 27.9412, 44.7923, 78.5513, 146.105", \
            "11.8116, 15.8067, 22.5891, 33.8593, 52.3681, 85.9443, 153.298", \
            "13.1699, 18.3172, 26.9556, 41.0924, 64.0055, 101.214, 168.224", \
            "13.0433, 19.721, 30.9508, 49.1213, 78.03, 124.296, 198.892" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3318, 16.2437, 26.0746, 45.7227, 85.0259, 163.635, 320.855", \
            "12.2661, 16.8233, 26.2629, 45.7208, 85.0273, 163.606, 320.804", \
            "14.7239, 18.9525, 27.8721, 46.5075, 85.0601, 163.623, 320.845", \
            "19.354, 24.2084, 32.3635, 50.009, 87.0085, 163.887, 320.806", \
            "26.5709, 31.8424, 41.7365, 59.14, 94.3221, 168.015, 321.52", \
            "40.8955, 46.95, 57.5243, 76.9929, 112.513, 182.968, 330.156", \
            "67.1671, 74.7603, 87.6353, 109.265, 147.917, 219.268, 360.329" \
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
            "6.58386, 8.3167, 11.7135, 18.4325, 31.7975, 58.4637, 111.78", \
            "7.74449, 9.46779, 12.8669, 19.5897, 32.9613, 59.6447, 112.949", \
            "9.94418, 11.8985, 15.306, 22.0003, 35.353, 62.0189, 115.336", \
            "13.2166, 15.662, 19.9198, 27.0187, 40.2829, 66.88, 120.122", \
            "18.3384, 21.4354, 26.7983, 35.7985, 50.4544, 76.8547, 129.932", \
            "26.4794, 30.4983, 37.4064, 48.8377, 67.4448, 97.2981, 149.982", \
            "39.7712, 45.0943, 54.1624, 68.9942, 92.7561, 130.68, 190.95" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.20912, 12.9553, 20.4944, 35.6094, 65.8521, 126.31, 247.144", \
            "9.90982, 13.4444, 20.7239, 35.6233, 65.8532, 126.266, 247.131", \
            "12.1336, 15.3554, 22.1485, 36.4423, 65.9885, 126.269, 247.195", \
            "17.1521, 20.4398, 26.502, 39.7626, 67.9279, 126.764, 247.2", \
            "25.823, 29.7518, 36.7016, 49.0516, 75.0581, 130.979, 248.258", \
            "41.5153, 46.4088, 54.7154, 69.061, 94.1669, 145.694, 257.087", \
            "70.0679, 76.5648, 87.2204, 104.416, 133.713, 184.373, 287.132" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.25493, 9.44478, 13.7411, 22.2461, 39.1845, 73.0235, 140.657", \
            "7.73858, 9.92789, 14.2318, 22.7594, 39.7169, 73.5588, 141.216", \
            "8.36027, 10.864, 15.3226, 23.8248, 40.7686, 74.6153, 142.248", \
            "9.20231, 12.0658, 17.1256, 26.1747, 43.0398, 76.8144, 144.41", \
            "9.92733, 13.4619, 19.5316, 29.83, 47.8808, 81.5118, 148.914", \
            "9.60239, 14.1198, 21.8036, 34.4553, 55.325, 91.365, 158.476", \
            "6.18701, 12.0105, 21.9947, 38.2664, 64.2882, 106.367, 178.377" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4199, 16.2904, 26.0817, 45.7169, 85.0171, 163.633, 320.838", \
            "12.1058, 16.7869, 26.325, 45.7415, 85.0275, 163.619, 320.806", \
            "14.0619, 18.3745, 27.5035, 46.4557, 85.1707, 163.638, 320.818", \
            "18.345, 22.9669, 31.1245, 49.0142, 86.6278, 163.982, 320.803", \
            "26.1951, 30.6873, 39.5089, 56.647, 92.1105, 166.963, 321.541", \
            "41.0468, 46.1169, 55.3434, 72.9387, 107.467, 178.294, 327.641", \
            "68.0801, 74.1145, 85.2056, 104.263, 139.776, 209.102, 350.752" \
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
            "7.17776, 8.93188, 12.3581, 19.0965, 32.4783, 59.1636, 112.482", \
            "8.34824, 10.1006, 13.5231, 20.2643, 33.6408, 60.3323, 113.651", \
            "10.7326, 12.598, 15.9854, 22.6935, 36.0467, 62.7098, 116.032", \
            "14.4068, 16.713, 20.7973, 27.7451, 41.0044, 67.5882, 120.825", \
            "20.2928, 23.1245, 28.1665, 36.8473, 51.2326, 77.5985, 130.651", \
            "30.0886, 33.644, 39.9218, 50.6645, 68.6969, 98.1459, 150.742", \
            "46.9158, 51.4315, 59.4325, 72.9505, 95.3503, 132.227, 191.893" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9137, 14.6045, 22.1344, 37.2053, 67.4306, 127.861, 248.743", \
            "11.6009, 15.1265, 22.3805, 37.2227, 67.4338, 127.893, 248.793", \
            "13.7968, 17.0326, 23.8137, 38.0538, 67.6132, 127.897, 248.788", \
            "19.0374, 22.0974, 28.195, 41.3946, 69.5467, 128.333, 248.789", \
            "28.2131, 31.9209, 38.5772, 50.7519, 76.7114, 132.605, 249.885", \
            "44.9049, 49.3451, 57.2317, 71.1167, 95.775, 147.377, 258.732", \
            "75.7625, 81.64, 91.1151, 107.524, 135.996, 185.993, 288.78" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56477, 9.75584, 14.0549, 22.5537, 39.5028, 73.3324, 140.98", \
            "7.82137, 10.0192, 14.3294, 22.8616, 39.8246, 73.6827, 141.331", \
            "7.97992, 10.3554, 14.7743, 23.2834, 40.2408, 74.0944, 141.719", \
            "8.001, 10.6045, 15.3549, 24.2164, 41.0996, 74.8664, 142.467", \
            "7.31058, 10.4495, 15.9229, 25.5205, 43.1228, 76.741, 144.11", \
            "4.57571, 8.4965, 15.2653, 26.6278, 46.0253, 81.071, 148.104", \
            "-3.21735, 1.80457, 10.4546, 24.7698, 48.0882, 87.1127, 157.069" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3997, 16.2855, 26.0877, 45.728, 85.028, 163.637, 320.814", \
            "11.8073, 16.5704, 26.2169, 45.7266, 85.0241, 163.612, 320.858", \
            "13.1183, 17.6135, 26.9824, 46.1998, 85.1509, 163.638, 320.852", \
            "16.5473, 20.9938, 29.6061, 47.9773, 86.191, 163.966, 320.849", \
            "24.2775, 28.2865, 36.6591, 53.9398, 90.1478, 166.155, 321.513", \
            "39.6577, 43.8855, 52.0246, 68.3559, 102.649, 174.616, 326.089", \
            "68.0879, 72.7311, 81.8021, 98.9154, 131.713, 199.881, 343.588" \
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
            "0.28412, 0.290774, 0.297565, 0.302692, 0.305235, 0.309394, 0.313815", \
            "0.281448, 0.28675, 0.29341, 0.300747, 0.305077, 0.308581, 0.307979", \
            "0.290723, 0.291745, 0.295171, 0.300076, 0.305389, 0.30856, 0.307974", \
            "0.3308, 0.324844, 0.31875, 0.314773, 0.31348, 0.313065, 0.311428", \
            "0.434563, 0.419879, 0.399756, 0.376901, 0.35653, 0.340971, 0.328697", \
            "0.663584, 0.640503, 0.603858, 0.553925, 0.496476, 0.441092, 0.396328", \
            "1.14012, 1.10909, 1.05653, 0.975157, 0.864385, 0.736572, 0.611499" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0399918, -0.0359327, -0.0319143, -0.028799, -0.026737, -0.0256887, -0.0253627", \
            "-0.0414031, -0.0384309, -0.0345097, -0.0308556, -0.0281072, -0.0263743, -0.0258224", \
            "-0.0308745, -0.0317506, -0.0314474, -0.0298464, -0.0279574, -0.0264646, -0.0259545", \
            "0.00804591, 0.000350022, -0.00795748, -0.0148043, -0.0192006, -0.0217476, -0.0234316", \
            "0.106945, 0.0900084, 0.0674309, 0.0425188, 0.0199607, 0.00275868, -0.00910014", \
            "0.328256, 0.300324, 0.258513, 0.204388, 0.145108, 0.0903057, 0.0468985", \
            "0.795437, 0.755799, 0.691718, 0.598422, 0.479944, 0.351132, 0.23139" \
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
            "0.351147, 0.355043, 0.358372, 0.361284, 0.363837, 0.364368, 0.365739", \
            "0.34905, 0.352501, 0.355946, 0.359769, 0.36315, 0.364718, 0.365055", \
            "0.35925, 0.359552, 0.360122, 0.361658, 0.363582, 0.364516, 0.364907", \
            "0.401224, 0.395538, 0.38746, 0.380151, 0.374978, 0.371873, 0.369242", \
            "0.510185, 0.496163, 0.47447, 0.448554, 0.423211, 0.403235, 0.387974", \
            "0.752355, 0.73035, 0.691942, 0.637719, 0.573661, 0.510844, 0.459605", \
            "1.25789, 1.22806, 1.17389, 1.0876, 0.966699, 0.824876, 0.686218" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0347992, -0.0319718, -0.0293231, -0.0273187, -0.0260152, -0.025455, -0.0250021", \
            "-0.0378624, -0.0351691, -0.031966, -0.0292374, -0.0272601, -0.0259929, -0.0254934", \
            "-0.0313371, -0.0311325, -0.0301637, -0.0285721, -0.0270788, -0.0260866, -0.0255282", \
            "0.0037266, -0.00239559, -0.00893239, -0.0144811, -0.0184837, -0.0210818, -0.022863", \
            "0.10469, 0.0881246, 0.0664424, 0.0429017, 0.021418, 0.00450479, -0.00765964", \
            "0.33856, 0.310042, 0.267058, 0.211597, 0.151671, 0.0965833, 0.0522556", \
            "0.834448, 0.794151, 0.727891, 0.630421, 0.506218, 0.372467, 0.248975" \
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
            "0.418322, 0.421693, 0.423724, 0.426281, 0.428376, 0.429391, 0.434171", \
            "0.417592, 0.420374, 0.422569, 0.42489, 0.427349, 0.429365, 0.432229", \
            "0.42917, 0.429641, 0.428368, 0.428091, 0.428984, 0.430188, 0.430703", \
            "0.473316, 0.468297, 0.458573, 0.449286, 0.442305, 0.437845, 0.43507", \
            "0.588417, 0.575082, 0.551386, 0.522448, 0.493788, 0.471004, 0.455044", \
            "0.847564, 0.825329, 0.783332, 0.723725, 0.652981, 0.583968, 0.528234", \
            "1.39277, 1.36179, 1.30196, 1.20602, 1.07151, 0.914739, 0.763435" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0346763, -0.0318509, -0.0292284, -0.0272304, -0.0261702, -0.02538, -0.0251754", \
            "-0.0386853, -0.0356638, -0.0323397, -0.029382, -0.0274828, -0.0260455, -0.0255136", \
            "-0.0347676, -0.0337579, -0.0319208, -0.0295958, -0.027746, -0.0264747, -0.0257482", \
            "-0.00304214, -0.00769168, -0.0124952, -0.0165486, -0.019366, -0.0214374, -0.0228332", \
            "0.0994163, 0.0841437, 0.0641321, 0.0423707, 0.0224418, 0.00607394, -0.00599506", \
            "0.350188, 0.321539, 0.278286, 0.222622, 0.162514, 0.106871, 0.0611617", \
            "0.888096, 0.847119, 0.779229, 0.678446, 0.549262, 0.40984, 0.280668" \
          );
        }
      }
    }
  }
}
