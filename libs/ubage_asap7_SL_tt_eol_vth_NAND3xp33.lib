library (ubage_asap7_SL_tt_eol_vth) {
  comment : "written by ubage build: end-of-life tt_eol_vth view of ASAP7 SL cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 1, one-shot threshold shifts from the fresh stress transient. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 1369.73;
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
      value : 438.786;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 671.182;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 690.752;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1679.44;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 755.84;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1933.55;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2124.68;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2663.59;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1369.73;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.541349;
      rise_capacitance : 0.541349;
      fall_capacitance : 0.540724;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.496454;
      rise_capacitance : 0.496454;
      fall_capacitance : 0.491813;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.509883;
      rise_capacitance : 0.509883;
      fall_capacitance : 0.502956;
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
            "5.88543, 7.66573, 11.1228, 17.885, 31.2885, 57.9908, 111.34", \
            "7.05635, 8.80815, 12.2565, 19.0358, 32.4516, 59.1769, 112.525", \
            "8.99412, 11.1308, 14.6655, 21.4195, 34.8301, 61.5433, 114.92", \
            "11.7971, 14.5028, 19.0508, 26.4011, 39.7356, 66.4054, 119.713", \
            "16.0577, 19.5749, 25.4109, 34.8506, 49.8656, 76.366, 129.539", \
            "22.5191, 27.2061, 34.8942, 47.1418, 66.4253, 96.749, 149.6", \
            "32.5186, 38.8189, 49.1116, 65.3902, 90.5412, 129.573, 190.513" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.59346, 11.3628, 18.8975, 33.9786, 64.1252, 124.43, 245.093", \
            "8.34282, 11.8357, 19.0656, 33.9811, 64.1283, 124.458, 245.061", \
            "10.6353, 13.7653, 20.4849, 34.7339, 64.2221, 124.461, 245.093", \
            "15.3426, 18.8766, 24.8993, 38.0163, 66.1305, 124.868, 245.099", \
            "23.4701, 27.6053, 34.8568, 47.3597, 73.2736, 129.049, 246.112", \
            "38.1855, 43.4486, 52.1735, 67.0219, 92.305, 143.776, 254.902", \
            "64.675, 71.8531, 83.1606, 101.315, 131.22, 182.363, 284.837" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.6064, 8.82439, 13.1533, 21.6849, 38.6491, 72.5033, 140.175", \
            "7.42738, 9.62032, 13.9463, 22.491, 39.4633, 73.3303, 141.003", \
            "8.62977, 11.2817, 15.7218, 24.2295, 41.1842, 75.0215, 142.708", \
            "10.1025, 13.2958, 18.785, 27.9427, 44.8015, 78.5721, 146.147", \
            "11.7614, 15.7646, 22.5584, 33.8447, 52.3685, 85.9602, 153.337", \
            "13.0507, 18.2096, 26.8625, 41.0238, 63.971, 101.212, 168.254", \
            "12.7784, 19.4739, 30.724, 48.9232, 77.8847, 124.223, 198.885" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3332, 16.2472, 26.0784, 45.7331, 85.0434, 163.667, 320.914", \
            "12.2676, 16.8255, 26.2673, 45.7296, 85.0436, 163.646, 320.89", \
            "14.7246, 18.9546, 27.8766, 46.5152, 85.0759, 163.66, 320.916", \
            "19.3467, 24.208, 32.3662, 50.0177, 87.024, 163.918, 320.882", \
            "26.5333, 31.8212, 41.7267, 59.1435, 94.3372, 168.049, 321.578", \
            "40.8022, 46.8732, 57.4685, 76.9702, 112.519, 182.999, 330.22", \
            "66.9409, 74.5922, 87.473, 109.14, 147.86, 219.277, 360.386" \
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
            "6.60008, 8.33701, 11.7416, 18.4732, 31.8696, 58.5937, 112.028", \
            "7.7648, 9.49235, 12.8996, 19.6372, 33.0387, 59.7808, 113.201", \
            "9.97871, 11.9349, 15.3476, 22.0581, 35.4406, 62.1682, 115.6", \
            "13.2755, 15.7252, 19.9887, 27.091, 40.3897, 67.0478, 120.407", \
            "18.4415, 21.5463, 26.9167, 35.9311, 50.5994, 77.0633, 130.26", \
            "26.664, 30.6912, 37.6137, 49.0693, 67.7048, 97.5869, 150.391", \
            "40.1155, 45.436, 54.5281, 69.3973, 93.2092, 131.193, 191.525" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.22326, 12.9787, 20.5323, 35.687, 65.9745, 126.545, 247.606", \
            "9.91873, 13.4626, 20.7561, 35.6899, 65.976, 126.503, 247.59", \
            "12.1331, 15.3645, 22.1698, 36.4795, 66.102, 126.516, 247.656", \
            "17.1394, 20.4314, 26.5109, 39.8043, 68.0333, 126.992, 247.661", \
            "25.7827, 29.7308, 36.6987, 49.0524, 75.141, 131.18, 248.701", \
            "41.41, 46.2779, 54.6268, 69.0169, 94.144, 145.808, 257.477", \
            "69.7888, 76.2578, 86.9534, 104.298, 133.683, 184.311, 287.349" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.25787, 9.44817, 13.7455, 22.2508, 39.1965, 73.0448, 140.699", \
            "7.7417, 9.93179, 14.2371, 22.7668, 39.7294, 73.582, 141.258", \
            "8.36117, 10.8667, 15.3272, 23.833, 40.7822, 74.634, 142.29", \
            "9.19272, 12.0601, 17.1253, 26.1803, 43.053, 76.8396, 144.456", \
            "9.89223, 13.4332, 19.5118, 29.823, 47.8878, 81.5348, 148.962", \
            "9.51266, 14.0388, 21.7371, 34.4077, 55.3042, 91.3746, 158.519", \
            "5.98108, 11.8215, 21.8255, 38.1231, 64.1852, 106.318, 178.393" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4216, 16.2935, 26.085, 45.7338, 85.0377, 163.664, 320.895", \
            "12.107, 16.789, 26.3297, 45.7504, 85.0448, 163.657, 320.853", \
            "14.0606, 18.3755, 27.5071, 46.4688, 85.1864, 163.666, 320.89", \
            "18.3338, 22.9609, 31.1236, 49.02, 86.6418, 164.019, 320.866", \
            "26.1559, 30.601, 39.4913, 56.6432, 92.1214, 166.988, 321.594", \
            "40.9469, 46.0701, 55.2705, 72.8985, 107.457, 178.313, 327.704", \
            "67.8444, 73.9104, 85.0093, 104.115, 139.682, 209.081, 350.783" \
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
            "7.19602, 8.95414, 12.3875, 19.1405, 32.5515, 59.294, 112.729", \
            "8.37081, 10.127, 13.5577, 20.3135, 33.7193, 60.4687, 113.902", \
            "10.7673, 12.6329, 16.0282, 22.7525, 36.1354, 62.857, 116.295", \
            "14.4641, 16.7751, 20.8654, 27.823, 41.1116, 67.7562, 121.109", \
            "20.3857, 23.2268, 28.2786, 36.976, 51.3766, 77.8057, 130.978", \
            "30.2442, 33.8042, 40.1002, 50.8754, 68.9466, 98.4276, 151.15", \
            "47.1885, 51.7277, 59.7481, 73.307, 95.7611, 132.714, 192.452" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9295, 14.6311, 22.1738, 37.2733, 67.5541, 128.098, 249.201", \
            "11.6137, 15.148, 22.4157, 37.2909, 67.5573, 128.128, 249.251", \
            "13.7988, 17.0399, 23.838, 38.1123, 67.7334, 128.132, 249.248", \
            "19.025, 22.094, 28.2011, 41.4375, 69.6533, 128.558, 249.251", \
            "28.1609, 31.8878, 38.5487, 50.7591, 76.7761, 132.806, 250.33", \
            "44.7791, 49.2313, 57.1413, 71.0843, 95.754, 147.473, 259.127", \
            "75.4294, 81.3741, 90.9499, 107.28, 135.942, 185.987, 288.998" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.56908, 9.76049, 14.0606, 22.562, 39.5077, 73.3541, 141.023", \
            "7.82729, 10.0258, 14.3371, 22.8716, 39.8378, 73.7076, 141.375", \
            "7.98653, 10.3633, 14.7838, 23.2961, 40.2587, 74.1217, 141.794", \
            "8.00343, 10.6089, 15.362, 24.2305, 41.1211, 74.8985, 142.52", \
            "7.30045, 10.4438, 15.9223, 25.5284, 43.1443, 76.7792, 144.174", \
            "4.53488, 8.46313, 15.242, 26.6166, 46.0319, 81.1059, 148.175", \
            "-3.32289, 1.71041, 10.3768, 24.7137, 48.0569, 87.1175, 157.132" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4015, 16.2881, 26.0926, 45.7376, 85.0436, 163.67, 320.889", \
            "11.8083, 16.5729, 26.221, 45.7373, 85.0376, 163.651, 320.921", \
            "13.116, 17.6136, 26.9854, 46.2065, 85.1677, 163.668, 320.92", \
            "16.5312, 20.9831, 29.6013, 47.9814, 86.2045, 163.998, 320.904", \
            "24.2224, 28.2489, 36.6295, 53.9239, 90.1502, 166.181, 321.565", \
            "39.5253, 43.762, 51.9237, 68.2806, 102.615, 174.617, 326.137", \
            "67.7304, 72.4072, 81.5287, 98.6971, 131.547, 199.807, 343.585" \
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
            "0.283964, 0.29095, 0.297453, 0.303895, 0.307106, 0.307263, 0.312349", \
            "0.281191, 0.286528, 0.293362, 0.299944, 0.305826, 0.308481, 0.307403", \
            "0.290255, 0.29133, 0.294836, 0.299455, 0.304806, 0.308441, 0.310072", \
            "0.329868, 0.323899, 0.318015, 0.313956, 0.312631, 0.312081, 0.313096", \
            "0.432642, 0.418067, 0.398191, 0.375694, 0.355467, 0.340206, 0.328195", \
            "0.659636, 0.636661, 0.60028, 0.550715, 0.493812, 0.439031, 0.394078", \
            "1.13209, 1.10118, 1.04889, 0.96801, 0.858057, 0.731288, 0.607507" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.039906, -0.0358517, -0.03184, -0.0287269, -0.0266841, -0.0256373, -0.0252525", \
            "-0.0413747, -0.0383875, -0.0344577, -0.0308021, -0.0280553, -0.0263233, -0.0259214", \
            "-0.0310289, -0.0318572, -0.031502, -0.0298604, -0.0279443, -0.0264307, -0.0259805", \
            "0.00744853, -0.000158444, -0.00834602, -0.0150641, -0.0193451, -0.0218089, -0.0234735", \
            "0.10538, 0.0885752, 0.0662015, 0.0415574, 0.0192913, 0.00234209, -0.00931534", \
            "0.324687, 0.296918, 0.255394, 0.201709, 0.143, 0.0888071, 0.0459434", \
            "0.787811, 0.748363, 0.684622, 0.591923, 0.474366, 0.346722, 0.228236" \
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
            "0.351014, 0.355128, 0.358648, 0.361625, 0.363741, 0.365616, 0.36813", \
            "0.348828, 0.352304, 0.355928, 0.359334, 0.36211, 0.364675, 0.365784", \
            "0.358808, 0.359233, 0.359778, 0.361388, 0.363396, 0.364416, 0.364632", \
            "0.400276, 0.394671, 0.386711, 0.37963, 0.374741, 0.371564, 0.369031", \
            "0.508132, 0.49433, 0.472799, 0.447108, 0.42212, 0.402463, 0.387448", \
            "0.748026, 0.726089, 0.688063, 0.634216, 0.570804, 0.508681, 0.457834", \
            "1.24898, 1.21925, 1.16544, 1.07968, 0.959731, 0.819184, 0.681967" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0347134, -0.0318954, -0.0292621, -0.0272239, -0.0259648, -0.0254054, -0.024947", \
            "-0.0378073, -0.035109, -0.0319078, -0.0291763, -0.0272025, -0.025942, -0.0254379", \
            "-0.0314532, -0.0312102, -0.030238, -0.0285889, -0.0270588, -0.0258811, -0.0254676", \
            "0.00311589, -0.00290806, -0.0093238, -0.0147461, -0.0186403, -0.0211509, -0.022872", \
            "0.102963, 0.0865686, 0.065103, 0.04186, 0.0206836, 0.00404022, -0.00790856", \
            "0.334566, 0.306265, 0.263566, 0.208607, 0.149323, 0.0949025, 0.0511655", \
            "0.825891, 0.785773, 0.719913, 0.623103, 0.499936, 0.367467, 0.245402" \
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
            "0.418193, 0.421769, 0.42394, 0.42617, 0.428272, 0.430468, 0.431442", \
            "0.417384, 0.420301, 0.422401, 0.424457, 0.426677, 0.429246, 0.430301", \
            "0.428726, 0.429181, 0.42805, 0.427839, 0.428786, 0.43004, 0.430665", \
            "0.472283, 0.467365, 0.457805, 0.448715, 0.441858, 0.437535, 0.434956", \
            "0.586059, 0.572869, 0.549436, 0.520841, 0.492761, 0.470326, 0.454161", \
            "0.842433, 0.82038, 0.778733, 0.719721, 0.649737, 0.581585, 0.52663", \
            "1.38203, 1.35125, 1.29182, 1.19664, 1.06334, 0.908132, 0.758755" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0345892, -0.0317739, -0.029163, -0.027159, -0.0261649, -0.0253306, -0.0251212", \
            "-0.0386168, -0.0355928, -0.0322726, -0.02932, -0.027453, -0.0259802, -0.0254579", \
            "-0.0348671, -0.0338246, -0.0319505, -0.0296, -0.0277243, -0.0264389, -0.0256698", \
            "-0.00370209, -0.0082518, -0.0129513, -0.0168484, -0.0195508, -0.0215275, -0.0228541", \
            "0.0973813, 0.0822924, 0.0625531, 0.0411303, 0.0215543, 0.00549143, -0.00632125", \
            "0.345336, 0.316902, 0.274039, 0.218979, 0.159636, 0.104779, 0.0597694", \
            "0.877649, 0.8369, 0.769455, 0.669456, 0.541511, 0.403675, 0.276164" \
          );
        }
      }
    }
  }
}
