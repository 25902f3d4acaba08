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
  power_lut_template (power_template_7x7_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (NAND3xp33_ASAP7_75t_R) {
    area : 0.0729;
    cell_leakage_power : 25.1635;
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
      value : 17.9227;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 18.0746;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19.9785;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.4381;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 21.1617;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 28.8192;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 33.2192;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.6939;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.1635;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.504336;
      rise_capacitance : 0.504336;
      fall_capacitance : 0.503456;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.459004;
      rise_capacitance : 0.459004;
      fall_capacitance : 0.445819;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.471411;
      rise_capacitance : 0.471411;
      fall_capacitance : 0.457151;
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
            "8.14246, 10.6265, 15.4277, 24.8514, 43.57, 80.9102, 155.576", \
            "9.67471, 12.1831, 17.0301, 26.5052, 45.252, 82.6175, 157.285", \
            "12.9106, 15.4061, 20.2798, 29.8115, 48.6094, 86.004, 160.683", \
            "18.2092, 21.6227, 26.9084, 36.4772, 55.3473, 92.7833, 167.485", \
            "25.8237, 30.8652, 38.5948, 49.9376, 68.8832, 106.417, 181.112", \
            "36.595, 44.0733, 55.5673, 72.2664, 95.8571, 133.703, 208.543", \
            "51.8577, 62.7223, 79.6992, 104.572, 139.422, 187.638, 263.34" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.1258, 15.1767, 25.2675, 45.4665, 85.8375, 166.637, 328.147", \
            "10.216, 15.1777, 25.2754, 45.4673, 85.8662, 166.659, 328.152", \
            "11.6813, 16.1509, 25.6517, 45.4554, 85.8431, 166.629, 328.217", \
            "16.3219, 20.0613, 28.5133, 46.9878, 86.0463, 166.66, 328.198", \
            "24.5971, 29.463, 37.2647, 53.6, 89.8985, 167.453, 328.254", \
            "37.0791, 44.2137, 55.2091, 71.7642, 104.085, 175.95, 330.281", \
            "55.7524, 66.4704, 82.5724, 106.245, 140.833, 204.986, 347.968" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.99668, 13.3092, 19.7871, 32.6071, 58.144, 109.153, 211.13", \
            "11.1841, 14.535, 21.0662, 33.9307, 59.4912, 110.523, 212.517", \
            "13.7979, 17.1453, 23.7149, 36.6371, 62.2435, 113.282, 215.303", \
            "18.2136, 22.3895, 29.1872, 42.1343, 67.7974, 118.878, 220.907", \
            "24.0447, 29.8775, 39.123, 53.3309, 79.0077, 130.135, 232.151", \
            "31.3397, 39.582, 52.6474, 72.3713, 101.645, 152.775, 254.815", \
            "39.8885, 51.4171, 69.8422, 97.785, 138.695, 198.256, 300.311" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.7119, 21.3424, 34.5976, 61.1279, 114.174, 220.279, 432.518", \
            "14.719, 21.3291, 34.598, 61.123, 114.187, 220.303, 432.486", \
            "16.1202, 22.188, 34.86, 61.1265, 114.176, 220.278, 432.501", \
            "20.3903, 25.8467, 37.4794, 62.3268, 114.23, 220.286, 432.53", \
            "27.5019, 34.4642, 45.5207, 68.3798, 117.389, 220.579, 432.527", \
            "38.4626, 47.0137, 61.3331, 84.9634, 130.302, 227.616, 433.347", \
            "56.1768, 67.5652, 85.8557, 115.337, 163.638, 254.285, 447.981" \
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
            "9.0639, 11.48, 16.227, 25.635, 44.3586, 81.763, 156.535", \
            "10.6409, 13.0835, 17.8667, 27.295, 46.0395, 83.4445, 158.226", \
            "13.9097, 16.3647, 21.1774, 30.6465, 49.4175, 86.8412, 161.605", \
            "19.803, 22.8641, 27.8842, 37.3901, 56.2122, 93.646, 168.433", \
            "28.4057, 32.8999, 40.0696, 50.9387, 69.8321, 107.341, 182.1", \
            "40.6459, 47.3248, 57.9781, 73.9221, 96.9599, 134.71, 209.584", \
            "57.9908, 67.7589, 83.5291, 107.284, 141.249, 188.846, 264.477" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.609, 16.6754, 26.811, 47.076, 87.6244, 168.683, 330.72", \
            "11.6975, 16.6858, 26.8086, 47.083, 87.6215, 168.648, 330.755", \
            "12.9854, 17.6069, 27.203, 47.0891, 87.6275, 168.69, 330.793", \
            "17.2251, 21.2604, 29.9463, 48.6309, 87.8923, 168.646, 330.695", \
            "25.7347, 30.5138, 38.4308, 55.0773, 91.6675, 169.562, 330.795", \
            "38.7426, 45.621, 56.3466, 72.9997, 105.695, 177.987, 332.901", \
            "58.1668, 68.3949, 84.1016, 107.592, 142.003, 206.861, 350.481" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.976, 14.2277, 20.6543, 33.4372, 58.9507, 109.952, 211.926", \
            "12.1909, 15.4696, 21.9335, 34.7492, 60.2679, 111.276, 213.265", \
            "14.4846, 17.7734, 24.2629, 37.1074, 62.6729, 113.661, 215.651", \
            "18.2847, 22.1323, 28.9093, 41.7957, 67.3991, 118.444, 220.473", \
            "23.8661, 28.8636, 37.1562, 51.1777, 76.8578, 127.962, 229.996", \
            "30.8132, 38.0218, 49.4417, 67.1134, 95.6536, 147.006, 249.102", \
            "38.4393, 48.9144, 65.4283, 90.2355, 126.981, 184.636, 287.32" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.7189, 21.3494, 34.6046, 61.1222, 114.173, 220.279, 432.491", \
            "14.7475, 21.3558, 34.6082, 61.1284, 114.176, 220.285, 432.525", \
            "15.5801, 21.9421, 34.8456, 61.1377, 114.19, 220.267, 432.526", \
            "18.3591, 24.243, 36.5668, 62.0877, 114.315, 220.29, 432.504", \
            "24.2063, 30.7165, 42.2906, 66.195, 116.597, 220.753, 432.537", \
            "34.5666, 42.0318, 55.2692, 78.8833, 125.819, 225.717, 433.552", \
            "52.7969, 62.1346, 77.7145, 104.722, 152.176, 245.154, 443.942" \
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
            "9.8492, 12.2995, 17.0936, 26.5455, 45.3144, 82.7531, 157.566", \
            "11.4662, 13.9338, 18.7461, 28.2071, 46.9818, 84.4239, 159.238", \
            "14.7809, 17.2653, 22.102, 31.5865, 50.3753, 87.8188, 162.616", \
            "21.0928, 23.9508, 28.8663, 38.3869, 57.2055, 94.6478, 169.45", \
            "30.5257, 34.688, 41.4739, 52.0004, 70.8871, 108.381, 183.146", \
            "44.0122, 50.1851, 60.2316, 75.5791, 98.1352, 135.807, 210.672", \
            "63.094, 72.1043, 86.9883, 109.856, 143.083, 190.107, 265.63" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1845, 18.2245, 28.3195, 48.5468, 89.0819, 170.148, 332.332", \
            "13.2448, 18.2206, 28.3171, 48.5666, 89.0949, 170.172, 332.354", \
            "14.3788, 19.0616, 28.7005, 48.5984, 89.0751, 170.178, 332.356", \
            "18.2886, 22.4753, 31.3056, 50.066, 89.3869, 170.178, 332.32", \
            "26.9031, 31.5022, 39.4267, 56.3636, 93.1106, 171.098, 332.343", \
            "40.379, 46.9264, 57.3912, 73.9105, 106.879, 179.438, 334.5", \
            "60.5824, 70.3869, 85.708, 108.725, 143.078, 208.222, 351.988" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4684, 14.7304, 21.163, 33.9405, 59.4658, 110.45, 212.431", \
            "12.631, 15.9104, 22.3675, 35.1886, 60.7161, 111.705, 213.689", \
            "14.671, 17.9572, 24.4409, 37.281, 62.8286, 113.803, 215.808", \
            "17.9121, 21.5342, 28.2317, 41.1091, 66.7127, 117.772, 219.71", \
            "22.8436, 27.1293, 34.7415, 48.4617, 74.1533, 125.261, 227.314", \
            "29.4268, 35.3116, 44.9473, 60.9255, 88.735, 140.151, 242.244", \
            "36.3941, 45.2492, 59.1139, 80.1519, 113.207, 169.308, 272.119" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.7204, 21.3455, 34.6108, 61.1265, 114.183, 220.308, 432.538", \
            "14.7295, 21.3543, 34.6071, 61.1339, 114.184, 220.288, 432.528", \
            "15.1887, 21.6756, 34.7377, 61.1388, 114.188, 220.304, 432.465", \
            "16.8824, 23.0536, 35.8132, 61.7584, 114.31, 220.307, 432.501", \
            "20.9905, 27.3753, 39.5414, 64.477, 115.932, 220.719, 432.467", \
            "29.4639, 36.3512, 49.1206, 73.4657, 122.268, 224.317, 433.531", \
            "46.0441, 54.0203, 68.1824, 93.6427, 141.716, 238.124, 441.323" \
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
            "0.27353, 0.279894, 0.285304, 0.288576, 0.290851, 0.291891, 0.29259", \
            "0.264953, 0.272444, 0.280081, 0.285155, 0.28986, 0.291923, 0.2895", \
            "0.255635, 0.262436, 0.271509, 0.279859, 0.286631, 0.290389, 0.290658", \
            "0.249908, 0.254239, 0.261676, 0.271268, 0.279708, 0.285946, 0.288412", \
            "0.252134, 0.253022, 0.256164, 0.262784, 0.272517, 0.280457, 0.286385", \
            "0.267685, 0.265192, 0.262901, 0.262892, 0.267234, 0.274683, 0.282145", \
            "0.308237, 0.302059, 0.293601, 0.284666, 0.277825, 0.276547, 0.280293" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.03167, -0.0282148, -0.0253239, -0.0232692, -0.0221073, -0.0216692, -0.0214072", \
            "-0.0380075, -0.0334915, -0.0290489, -0.0256102, -0.023365, -0.0221378, -0.0213821", \
            "-0.0446157, -0.0400555, -0.0345097, -0.0293402, -0.0256966, -0.0233604, -0.0220907", \
            "-0.0485646, -0.0455271, -0.0406269, -0.0347387, -0.0293337, -0.0255996, -0.0233917", \
            "-0.0464395, -0.0458672, -0.0438124, -0.0395933, -0.0339892, -0.0288606, -0.0253605", \
            "-0.0329338, -0.0354359, -0.0376822, -0.0382761, -0.036096, -0.0319013, -0.0277583", \
            "0.00376773, -0.00287403, -0.0111969, -0.0196846, -0.0260533, -0.0284733, -0.0274621" \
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
            "0.32305, 0.327033, 0.329478, 0.331581, 0.333335, 0.334951, 0.3356", \
            "0.316844, 0.321515, 0.325743, 0.329367, 0.33212, 0.334153, 0.334955", \
            "0.309717, 0.314732, 0.319952, 0.325286, 0.329845, 0.333342, 0.333843", \
            "0.305219, 0.309221, 0.313877, 0.320009, 0.325941, 0.330277, 0.332721", \
            "0.307656, 0.30958, 0.311364, 0.315487, 0.321345, 0.327068, 0.331571", \
            "0.32286, 0.322144, 0.31974, 0.318689, 0.320499, 0.324746, 0.329765", \
            "0.36276, 0.358898, 0.351085, 0.342108, 0.334463, 0.330847, 0.331224" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0264695, -0.0247653, -0.0233044, -0.0221768, -0.0215934, -0.0212602, -0.020793", \
            "-0.0300515, -0.0275786, -0.0253526, -0.0235265, -0.0222877, -0.021599, -0.0212531", \
            "-0.0342674, -0.0316212, -0.0285, -0.0256234, -0.0236548, -0.0223218, -0.0216028", \
            "-0.0378265, -0.0356671, -0.0324975, -0.0289735, -0.0258443, -0.0236994, -0.0224451", \
            "-0.0388832, -0.0376678, -0.0355858, -0.0324119, -0.0288276, -0.025699, -0.0237003", \
            "-0.0329411, -0.0334074, -0.0335003, -0.0326304, -0.0305254, -0.0276401, -0.0250788", \
            "-0.00640728, -0.0107433, -0.0157319, -0.0204305, -0.0236817, -0.0248574, -0.0243074" \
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
            "0.373627, 0.377436, 0.379613, 0.381447, 0.383746, 0.385271, 0.389383", \
            "0.3695, 0.373671, 0.376656, 0.379449, 0.38217, 0.38458, 0.38655", \
            "0.364934, 0.369627, 0.373018, 0.376787, 0.380416, 0.383659, 0.38533", \
            "0.362341, 0.366671, 0.369559, 0.373714, 0.378026, 0.382209, 0.384824", \
            "0.365551, 0.368795, 0.369785, 0.371951, 0.376121, 0.380454, 0.384235", \
            "0.380588, 0.381716, 0.379505, 0.377878, 0.37799, 0.380513, 0.383965", \
            "0.419729, 0.417928, 0.410775, 0.402176, 0.394215, 0.389088, 0.388008" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0263342, -0.0246525, -0.023221, -0.0221646, -0.0216635, -0.0212516, -0.0210804", \
            "-0.0298349, -0.0274069, -0.0252347, -0.023458, -0.0225337, -0.0215812, -0.0212439", \
            "-0.0339762, -0.0314079, -0.0283364, -0.02559, -0.023738, -0.0222996, -0.0215617", \
            "-0.0376064, -0.0354195, -0.0323142, -0.0287949, -0.0257112, -0.0236475, -0.0224482", \
            "-0.0393812, -0.0380123, -0.0357448, -0.0324684, -0.0288484, -0.0256932, -0.02369", \
            "-0.0360581, -0.0359041, -0.0352748, -0.0337434, -0.0310991, -0.0279098, -0.0252249", \
            "-0.0160651, -0.0187711, -0.0218452, -0.0245802, -0.0261801, -0.0261154, -0.0248561" \
          );
        }
      }
    }
  }
}
