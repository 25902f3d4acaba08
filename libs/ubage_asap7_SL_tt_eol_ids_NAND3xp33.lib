library (ubage_asap7_SL_tt_eol_ids) {
  comment : "written by ubage build: end-of-life tt_eol_ids view of ASAP7 SL cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 2, each device's drain current scaled by the Idsat loss of its one-shot shift. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 2475.4;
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
      value : 652.926;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1048.09;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1054.48;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2733.24;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1060.23;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2778.5;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2844.34;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7631.38;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2475.4;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.546807;
      rise_capacitance : 0.546807;
      fall_capacitance : 0.546081;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.502141;
      rise_capacitance : 0.502141;
      fall_capacitance : 0.49812;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515984;
      rise_capacitance : 0.515984;
      fall_capacitance : 0.510021;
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
            "5.79564, 7.57225, 11.0295, 17.8049, 31.2371, 57.9929, 111.474", \
            "6.86394, 8.60046, 12.0398, 18.8188, 32.2611, 59.0434, 112.516", \
            "8.50561, 10.6485, 14.2286, 20.9523, 34.3737, 61.1354, 114.623", \
            "10.8524, 13.5213, 18.0411, 25.482, 38.7775, 65.449, 118.855", \
            "14.2571, 17.7117, 23.4561, 32.8077, 47.9395, 74.422, 127.583", \
            "19.0947, 23.6571, 31.2112, 43.2604, 62.3318, 92.8302, 145.715", \
            "25.9766, 32.0598, 42.1496, 58.041, 82.7961, 121.38, 182.617" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.69294, 11.4788, 19.0932, 34.3142, 64.7505, 125.652, 247.485", \
            "8.51863, 12.0327, 19.3218, 34.3129, 64.7495, 125.675, 247.44", \
            "10.9759, 14.0961, 20.8734, 35.2097, 64.9486, 125.675, 247.494", \
            "15.9675, 19.4836, 25.584, 38.7543, 67.0624, 126.233, 247.503", \
            "25.0175, 29.051, 36.2152, 48.7793, 74.7565, 130.855, 248.742", \
            "41.7439, 46.9064, 55.2977, 69.812, 95.2997, 146.676, 258.633", \
            "72.7503, 79.353, 90.2914, 107.702, 137.049, 188.167, 290.928" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.58018, 8.79393, 13.1181, 21.6353, 38.5736, 72.3812, 139.932", \
            "7.40263, 9.58398, 13.8945, 22.4176, 39.3576, 73.1628, 140.744", \
            "8.64101, 11.2542, 15.6607, 24.13, 41.0372, 74.8092, 142.372", \
            "10.3215, 13.416, 18.7773, 27.8425, 44.6137, 78.268, 145.713", \
            "12.467, 16.3419, 22.9184, 33.8968, 52.1838, 85.5756, 152.717", \
            "14.808, 19.7856, 28.1599, 41.846, 64.1525, 100.87, 167.515", \
            "16.7718, 23.1845, 34.0385, 51.6125, 79.6677, 124.674, 198.231" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4459, 16.3753, 26.2629, 46.0372, 85.5742, 164.654, 322.818", \
            "12.3947, 16.9782, 26.4586, 46.0244, 85.5706, 164.654, 322.833", \
            "14.9186, 19.1493, 28.0983, 46.8472, 85.6045, 164.661, 322.832", \
            "19.8951, 24.5875, 32.711, 50.4314, 87.6006, 164.919, 322.83", \
            "27.9966, 33.0409, 42.6531, 59.832, 95.0855, 169.175, 323.511", \
            "44.1695, 49.9759, 60.0598, 78.8851, 113.969, 184.51, 332.339", \
            "74.6185, 81.4563, 93.6591, 114.414, 151.719, 222.09, 363.335" \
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
            "6.50311, 8.23801, 11.6462, 18.3936, 31.8179, 58.6112, 112.159", \
            "7.55915, 9.27762, 12.6755, 19.4232, 32.8446, 59.6468, 113.205", \
            "9.50382, 11.4702, 14.8969, 21.5882, 34.9777, 61.746, 115.301", \
            "12.3883, 14.7889, 19.0172, 26.1803, 39.4342, 66.0865, 119.545", \
            "16.8469, 19.8728, 25.114, 33.9842, 48.7353, 75.1344, 128.323", \
            "23.7636, 27.6591, 34.3806, 45.5492, 63.828, 93.7824, 146.546", \
            "34.7823, 39.8846, 48.6979, 63.0763, 86.2691, 123.475, 183.858" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.38868, 13.148, 20.7832, 36.0719, 66.6577, 127.822, 250.061", \
            "10.159, 13.7265, 21.0698, 36.0832, 66.6546, 127.786, 250.06", \
            "12.5621, 15.7873, 22.6094, 37.0207, 66.8852, 127.807, 250.115", \
            "17.9634, 21.2973, 27.3621, 40.6306, 68.9953, 128.347, 250.102", \
            "27.6332, 31.4364, 38.2862, 50.6459, 76.7207, 133.08, 251.358", \
            "45.6349, 50.3908, 58.2784, 72.2819, 97.355, 148.91, 261.271", \
            "79.2793, 85.4417, 95.3393, 111.795, 140.025, 190.648, 293.614" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.20599, 9.39507, 13.6911, 22.1893, 39.1113, 72.9003, 140.458", \
            "7.65861, 9.83735, 14.138, 22.6459, 39.5815, 73.387, 140.945", \
            "8.27088, 10.7426, 15.1786, 23.6462, 40.5554, 74.3339, 141.87", \
            "9.2211, 12.0125, 16.9735, 25.936, 42.7091, 76.3818, 143.85", \
            "10.223, 13.6412, 19.5504, 29.6273, 47.4511, 80.86, 148.047", \
            "10.4845, 14.8216, 22.2677, 34.6095, 55.0121, 90.531, 157.237", \
            "8.35268, 13.9068, 23.554, 39.3116, 64.6727, 105.831, 176.754" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5314, 16.4228, 26.2774, 46.0369, 85.5759, 164.646, 322.78", \
            "12.2512, 16.9536, 26.541, 46.0487, 85.5728, 164.661, 322.809", \
            "14.3273, 18.6171, 27.7682, 46.7959, 85.7272, 164.647, 322.834", \
            "18.9906, 23.4985, 31.5925, 49.5045, 87.2589, 165.061, 322.826", \
            "27.8322, 32.0985, 40.6278, 57.559, 93.0224, 168.204, 323.619", \
            "44.7661, 49.5532, 58.3115, 75.2357, 109.355, 180.166, 330.12", \
            "77.0581, 82.1265, 92.3063, 110.675, 144.578, 212.706, 354.403" \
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
            "7.09148, 8.85324, 12.29, 19.0548, 32.496, 59.3092, 112.858", \
            "8.15441, 9.90583, 13.331, 20.0916, 33.5185, 60.3305, 113.904", \
            "10.3123, 12.1941, 15.5811, 22.2809, 35.666, 62.4337, 115.992", \
            "13.6569, 15.9065, 19.9443, 26.9279, 40.1606, 66.8119, 120.258", \
            "19.1009, 21.8185, 26.683, 35.1678, 49.5911, 75.9043, 129.058", \
            "28.1821, 31.5679, 37.5776, 47.8862, 65.4026, 94.7991, 147.379", \
            "43.823, 48.1281, 55.7063, 68.5662, 90.0323, 125.732, 185.149" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1631, 14.885, 22.4777, 37.7143, 68.3014, 129.425, 251.735", \
            "11.9429, 15.4927, 22.7835, 37.7697, 68.3042, 129.47, 251.781", \
            "14.3444, 17.5616, 24.3771, 38.729, 68.522, 129.476, 251.757", \
            "20.0466, 23.0979, 29.1447, 42.355, 70.6881, 130.01, 251.741", \
            "30.413, 33.9622, 40.4926, 52.5485, 78.5225, 134.809, 253.032", \
            "49.9372, 54.1183, 61.517, 74.8749, 99.4301, 150.774, 262.997", \
            "87.1093, 92.4707, 101.204, 116.406, 143.531, 193.081, 295.513" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.4815, 9.67264, 13.971, 22.4688, 39.3878, 73.1754, 140.742", \
            "7.66797, 9.85936, 14.1648, 22.6776, 39.6239, 73.434, 140.98", \
            "7.74678, 10.0934, 14.5009, 22.9733, 39.8878, 73.6776, 141.216", \
            "7.71699, 10.2831, 14.9667, 23.7355, 40.5173, 74.1788, 141.634", \
            "6.98505, 10.0525, 15.4485, 24.9263, 42.2955, 75.6844, 142.8", \
            "4.22099, 7.99792, 14.6048, 25.8106, 44.9852, 79.5401, 146.052", \
            "-3.57048, 1.21503, 9.55158, 23.5333, 46.5512, 85.1734, 154.09" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5101, 16.4165, 26.2715, 46.037, 85.5575, 164.656, 322.829", \
            "11.9502, 16.7337, 26.4327, 46.0516, 85.5779, 164.662, 322.821", \
            "13.4078, 17.8762, 27.2631, 46.5683, 85.7099, 164.633, 322.828", \
            "17.3208, 21.6201, 30.1498, 48.497, 86.8074, 164.996, 322.797", \
            "26.3558, 30.1456, 38.1776, 55.1438, 91.2778, 167.429, 323.578", \
            "44.4263, 48.323, 55.9812, 71.5761, 105.118, 176.885, 328.691", \
            "80.5068, 83.5778, 91.1128, 107.081, 138.364, 204.988, 347.966" \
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
            "0.288078, 0.294577, 0.301264, 0.306815, 0.309902, 0.311998, 0.313549", \
            "0.287857, 0.292345, 0.298173, 0.304563, 0.3092, 0.311568, 0.310203", \
            "0.302497, 0.302326, 0.303934, 0.306938, 0.310212, 0.312364, 0.310721", \
            "0.354535, 0.346642, 0.337383, 0.329917, 0.324871, 0.320362, 0.317211", \
            "0.483944, 0.466533, 0.441911, 0.412805, 0.38416, 0.361132, 0.342242", \
            "0.765522, 0.739267, 0.696889, 0.636989, 0.56613, 0.494648, 0.434318", \
            "1.34781, 1.31341, 1.25434, 1.1609, 1.02995, 0.87404, 0.716495" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0412414, -0.0372141, -0.0331582, -0.0299735, -0.0279255, -0.0269706, -0.0267899", \
            "-0.0410384, -0.0385189, -0.0351623, -0.0317775, -0.0290987, -0.0275798, -0.0270696", \
            "-0.0258564, -0.0279153, -0.0289888, -0.0286585, -0.0277835, -0.0270528, -0.0269475", \
            "0.0243526, 0.0144243, 0.00314726, -0.00708664, -0.0145924, -0.0196212, -0.0229717", \
            "0.148153, 0.127855, 0.100037, 0.0682778, 0.038227, 0.0142372, -0.00304809", \
            "0.421198, 0.389037, 0.339833, 0.274306, 0.200354, 0.129885, 0.0721941", \
            "0.993118, 0.948715, 0.875722, 0.766912, 0.624584, 0.465506, 0.313501" \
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
            "0.355573, 0.359406, 0.36263, 0.365562, 0.36746, 0.368916, 0.368833", \
            "0.355749, 0.358522, 0.361055, 0.364362, 0.366293, 0.368739, 0.369192", \
            "0.371789, 0.370842, 0.369534, 0.369179, 0.369583, 0.3693, 0.368765", \
            "0.427489, 0.419523, 0.40817, 0.396772, 0.387589, 0.380777, 0.375514", \
            "0.566399, 0.549231, 0.522091, 0.488575, 0.454145, 0.425324, 0.402708", \
            "0.870232, 0.844434, 0.799045, 0.733076, 0.652482, 0.570533, 0.500884", \
            "1.50013, 1.46598, 1.40406, 1.30325, 1.15789, 0.981746, 0.804064" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0364704, -0.0335023, -0.0306945, -0.0285815, -0.0272557, -0.0266978, -0.0267445", \
            "-0.0383824, -0.0359087, -0.0328771, -0.030263, -0.0283724, -0.0272325, -0.0270909", \
            "-0.0268551, -0.0277852, -0.027988, -0.0275095, -0.0270101, -0.026692, -0.0267527", \
            "0.0218317, 0.0130917, 0.00317924, -0.00603134, -0.0132897, -0.0185896, -0.0223705", \
            "0.152891, 0.132365, 0.104417, 0.0728246, 0.0428167, 0.0182067, -0.000237212", \
            "0.447995, 0.414772, 0.363302, 0.29448, 0.217243, 0.143794, 0.0829479", \
            "1.06752, 1.02185, 0.94557, 0.83039, 0.67852, 0.509077, 0.347779" \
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
            "0.423441, 0.426884, 0.428613, 0.430955, 0.432881, 0.436051, 0.43636", \
            "0.424888, 0.427189, 0.428636, 0.430346, 0.432179, 0.433858, 0.434501", \
            "0.44302, 0.442028, 0.438903, 0.436691, 0.435939, 0.435898, 0.435118", \
            "0.503611, 0.49579, 0.482131, 0.467911, 0.456077, 0.44784, 0.442657", \
            "0.655572, 0.638054, 0.607564, 0.569084, 0.529253, 0.496107, 0.471169", \
            "0.991488, 0.964308, 0.913152, 0.838125, 0.746063, 0.653062, 0.575516", \
            "1.69181, 1.65524, 1.58477, 1.46962, 1.30291, 1.10125, 0.900066" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0364426, -0.0334518, -0.0306392, -0.0285097, -0.0272208, -0.0266905, -0.0269019", \
            "-0.0395834, -0.036693, -0.0334688, -0.0305389, -0.0285121, -0.0273294, -0.0270785", \
            "-0.0303928, -0.0304225, -0.0297203, -0.0285582, -0.027555, -0.0270212, -0.0267979", \
            "0.017637, 0.0100752, 0.00145706, -0.00656198, -0.013134, -0.0181929, -0.0219704", \
            "0.158345, 0.138158, 0.110723, 0.079492, 0.0493762, 0.0238855, 0.00415782", \
            "0.486542, 0.452222, 0.398779, 0.326894, 0.24577, 0.167884, 0.101874", \
            "1.17902, 1.1323, 1.05265, 0.930826, 0.768317, 0.585327, 0.409604" \
          );
        }
      }
    }
  }
}
