library (ubage_asap7_R_tt_eol_ids) {
  comment : "written by ubage build: end-of-life tt_eol_ids view of ASAP7 R cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 2, each device's drain current scaled by the Idsat loss of its one-shot shift. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 32.4069;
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
      value : 18.9705;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 20.119;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 21.9108;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 31.2591;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 22.768;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 33.5032;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1825;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 73.5423;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.4069;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.508036;
      rise_capacitance : 0.508036;
      fall_capacitance : 0.507206;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.463129;
      rise_capacitance : 0.463129;
      fall_capacitance : 0.450246;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.476351;
      rise_capacitance : 0.476351;
      fall_capacitance : 0.462091;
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
            "8.10354, 10.6018, 15.4311, 24.9132, 43.7346, 81.2901, 156.394", \
            "9.55186, 12.0733, 16.9481, 26.4739, 45.3311, 82.9161, 158.004", \
            "12.6215, 15.1219, 20.0217, 29.6015, 48.5075, 86.1221, 161.227", \
            "17.3659, 20.8655, 26.3081, 35.927, 54.9012, 92.5551, 167.674", \
            "23.9984, 29.0873, 36.9621, 48.6289, 67.7353, 105.468, 180.63", \
            "33.0823, 40.4629, 51.9652, 68.8981, 93.1202, 131.35, 206.583", \
            "45.5615, 56.0054, 72.5866, 97.3205, 132.603, 182.039, 258.555" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2938, 15.4194, 25.663, 46.1805, 87.1787, 169.222, 333.221", \
            "10.4306, 15.4228, 25.6742, 46.1749, 87.1998, 169.243, 333.242", \
            "12.0309, 16.545, 26.1528, 46.1958, 87.1826, 169.226, 333.319", \
            "16.8938, 20.6979, 29.2246, 47.9356, 87.5531, 169.233, 333.221", \
            "24.9758, 30.1555, 38.3583, 54.943, 91.7721, 170.349, 333.336", \
            "37.079, 44.5531, 56.0865, 73.7273, 106.653, 179.537, 335.924", \
            "55.2177, 66.152, 82.8652, 107.669, 144.409, 210.192, 355.186" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.96148, 13.2761, 19.7526, 32.5614, 58.0643, 109.013, 210.865", \
            "11.1178, 14.4686, 21.0006, 33.8571, 59.3864, 110.351, 212.22", \
            "13.6886, 17.0323, 23.5951, 36.5063, 62.0918, 113.064, 214.945", \
            "17.9771, 22.1642, 28.9829, 41.9111, 67.5458, 118.57, 220.472", \
            "23.6655, 29.4543, 38.6902, 52.9452, 78.5751, 129.634, 231.528", \
            "30.9618, 39.0023, 51.8969, 71.5306, 100.891, 151.927, 253.807", \
            "40.0397, 51.084, 68.9416, 96.4005, 137.101, 196.75, 298.604" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.8246, 21.4904, 34.8176, 61.4751, 114.795, 221.441, 434.699", \
            "14.8463, 21.4736, 34.8158, 61.4748, 114.782, 221.411, 434.728", \
            "16.2994, 22.3804, 35.1079, 61.4699, 114.794, 221.44, 434.727", \
            "20.6074, 26.0856, 37.7972, 62.728, 114.867, 221.44, 434.683", \
            "27.5875, 34.6223, 45.8787, 68.8908, 118.149, 221.771, 434.715", \
            "38.3206, 46.9737, 61.4045, 85.4649, 131.231, 229.029, 435.706", \
            "55.9336, 67.1834, 85.4952, 115.423, 164.415, 255.956, 450.88" \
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
            "9.03893, 11.4703, 16.2455, 25.7079, 44.5439, 82.1547, 157.361", \
            "10.5272, 12.984, 17.7938, 27.278, 46.1269, 83.7611, 158.957", \
            "13.6216, 16.0881, 20.9236, 30.4485, 49.333, 86.9638, 162.184", \
            "19.0009, 22.1453, 27.2796, 36.8407, 55.7686, 93.4308, 168.627", \
            "26.6074, 31.1542, 38.4726, 49.6633, 68.6746, 106.389, 181.617", \
            "37.1238, 43.7235, 54.4017, 70.5853, 94.2453, 132.349, 207.619", \
            "51.6844, 61.0569, 76.4407, 100.072, 134.441, 183.25, 259.651" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8225, 16.9694, 27.2616, 47.8433, 89.0173, 171.335, 335.905", \
            "11.9566, 16.9844, 27.2501, 47.8433, 89.0203, 171.294, 335.939", \
            "13.3705, 18.0243, 27.7636, 47.8936, 89.0172, 171.344, 335.972", \
            "17.8162, 21.9319, 30.732, 49.6188, 89.4134, 171.314, 335.905", \
            "26.2421, 31.2894, 39.5173, 56.5507, 93.594, 172.471, 335.937", \
            "38.8609, 46.003, 57.3824, 74.8807, 108.352, 181.643, 338.563", \
            "57.6059, 68.0933, 84.4036, 108.95, 145.587, 212.108, 357.805" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.9508, 14.2038, 20.6216, 33.3938, 58.8823, 109.808, 211.658", \
            "12.1153, 15.3965, 21.8554, 34.6577, 60.1496, 111.1, 212.944", \
            "14.3214, 17.6148, 24.0997, 36.9381, 62.4689, 113.39, 215.266", \
            "17.9105, 21.7753, 28.5828, 41.4592, 67.0331, 118.018, 219.918", \
            "23.1425, 28.146, 36.4654, 50.5379, 76.1863, 127.235, 229.129", \
            "29.6785, 36.7819, 48.1229, 65.7907, 94.3719, 145.681, 247.645", \
            "37.3029, 47.347, 63.3906, 87.8129, 124.435, 182.13, 284.687" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.8331, 21.4908, 34.8179, 61.4774, 114.799, 221.44, 434.721", \
            "14.8657, 21.5012, 34.8131, 61.4744, 114.796, 221.439, 434.702", \
            "15.7467, 22.125, 35.1004, 61.4813, 114.773, 221.444, 434.698", \
            "18.6291, 24.5141, 36.8692, 62.4893, 114.924, 221.441, 434.725", \
            "24.5076, 31.0737, 42.7399, 66.7531, 117.3, 221.936, 434.649", \
            "34.94, 42.4095, 55.622, 79.6149, 126.788, 227.112, 435.813", \
            "53.251, 62.3961, 78.1263, 105.055, 153.186, 247.081, 446.608" \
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
            "9.83568, 12.3004, 17.1237, 26.6296, 45.5107, 83.1567, 158.407", \
            "11.3608, 13.8432, 18.6829, 28.2017, 47.0792, 84.7518, 159.982", \
            "14.4977, 16.9955, 21.8584, 31.3996, 50.3022, 87.9513, 163.209", \
            "20.3315, 23.2717, 28.2685, 37.8389, 56.7706, 94.4404, 169.654", \
            "28.7661, 32.9811, 39.9196, 50.7402, 69.7278, 107.437, 182.67", \
            "40.5264, 46.6234, 56.6916, 72.2863, 95.4485, 133.46, 208.709", \
            "56.9218, 65.5539, 80.0414, 102.755, 136.334, 184.567, 260.818" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.4527, 18.5702, 28.8228, 49.3598, 90.5402, 172.858, 337.593", \
            "13.5544, 18.5869, 28.8128, 49.3857, 90.5369, 172.9, 337.613", \
            "14.8242, 19.5438, 29.3112, 49.458, 90.5464, 172.88, 337.607", \
            "18.9512, 23.1904, 32.1479, 51.141, 90.9387, 172.921, 337.597", \
            "27.5648, 32.4123, 40.6537, 57.8798, 95.08, 174.021, 337.539", \
            "40.6302, 47.4967, 58.5001, 75.9644, 109.703, 183.155, 340.196", \
            "60.0307, 70.0567, 85.9461, 110.183, 146.55, 213.372, 359.404" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4278, 14.6908, 21.1155, 33.8828, 59.3667, 110.297, 212.138", \
            "12.5198, 15.7973, 22.2518, 35.0609, 60.5424, 111.489, 213.322", \
            "14.4258, 17.7122, 24.1929, 37.0207, 62.5442, 113.475, 215.368", \
            "17.364, 21.0056, 27.7343, 40.5992, 66.1767, 117.174, 218.988", \
            "21.7509, 26.0521, 33.6891, 47.4479, 73.1259, 124.165, 226.103", \
            "27.4147, 33.2748, 42.894, 58.8812, 86.7314, 138.108, 240.067", \
            "33.2722, 41.8706, 55.4526, 76.2912, 109.251, 165.359, 268.119" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.833, 21.4968, 34.8125, 61.4773, 114.797, 221.399, 434.629", \
            "14.8461, 21.4921, 34.8169, 61.4722, 114.8, 221.438, 434.699", \
            "15.3481, 21.8459, 34.9716, 61.4749, 114.794, 221.423, 434.739", \
            "17.1426, 23.3099, 36.104, 62.1784, 114.952, 221.428, 434.729", \
            "21.3368, 27.7518, 40.0092, 64.9589, 116.645, 221.883, 434.734", \
            "30.0314, 36.8984, 49.6896, 74.203, 123.106, 225.661, 435.882", \
            "47.1615, 54.9693, 68.8126, 94.4239, 142.827, 239.821, 444.053" \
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
            "0.27517, 0.281544, 0.287429, 0.28849, 0.290646, 0.294501, 0.295373", \
            "0.266785, 0.274074, 0.281336, 0.286886, 0.289487, 0.291413, 0.292402", \
            "0.25801, 0.264744, 0.273453, 0.281723, 0.287396, 0.289841, 0.291321", \
            "0.253614, 0.257388, 0.264427, 0.273872, 0.282732, 0.287808, 0.289995", \
            "0.258991, 0.258997, 0.261283, 0.266903, 0.275286, 0.282994, 0.288544", \
            "0.281695, 0.27791, 0.273771, 0.271686, 0.273754, 0.279708, 0.286087", \
            "0.337589, 0.3296, 0.318398, 0.305499, 0.294045, 0.2881, 0.288086" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0330014, -0.0293609, -0.0263041, -0.0241047, -0.0229303, -0.0220812, -0.021825", \
            "-0.0395389, -0.034863, -0.0302121, -0.0265741, -0.0242016, -0.0228872, -0.0221695", \
            "-0.0460167, -0.0414866, -0.0358049, -0.0304367, -0.0266239, -0.0241788, -0.0228307", \
            "-0.0490071, -0.0462702, -0.0415996, -0.0357702, -0.030281, -0.0264441, -0.0241623", \
            "-0.0441751, -0.044324, -0.0430988, -0.0395586, -0.034435, -0.0294759, -0.0260125", \
            "-0.0241726, -0.0280239, -0.0320391, -0.0345756, -0.0341242, -0.0311351, -0.0276734", \
            "0.027154, 0.0182498, 0.00671355, -0.00574193, -0.0163299, -0.0225068, -0.0242625" \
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
            "0.325499, 0.329363, 0.332, 0.334019, 0.335909, 0.337119, 0.338098", \
            "0.319323, 0.324023, 0.328237, 0.331906, 0.33473, 0.336585, 0.337548", \
            "0.312561, 0.317605, 0.322717, 0.32792, 0.332438, 0.335592, 0.336296", \
            "0.309289, 0.312974, 0.317231, 0.322909, 0.32876, 0.333539, 0.336756", \
            "0.314965, 0.316156, 0.317049, 0.320169, 0.325176, 0.330743, 0.33517", \
            "0.33781, 0.335888, 0.331683, 0.328358, 0.327887, 0.330417, 0.333612", \
            "0.394389, 0.38871, 0.377998, 0.364798, 0.352114, 0.343504, 0.340252" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0275415, -0.0257134, -0.0241339, -0.0229857, -0.0223114, -0.0219519, -0.0217652", \
            "-0.0313613, -0.0287366, -0.0263459, -0.0243856, -0.0230656, -0.0222904, -0.0219486", \
            "-0.0357827, -0.0330305, -0.0297031, -0.0266209, -0.0245128, -0.0230983, -0.0223284", \
            "-0.0391776, -0.0369786, -0.0338006, -0.0301071, -0.026775, -0.0245432, -0.0232185", \
            "-0.0386476, -0.0377349, -0.0359786, -0.0330367, -0.0295586, -0.0264411, -0.0244241", \
            "-0.0267406, -0.0283397, -0.0297821, -0.0302675, -0.0292992, -0.027221, -0.0251412", \
            "0.0164288, 0.00936353, 0.000770519, -0.00790452, -0.0150692, -0.0195157, -0.0213694" \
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
            "0.376877, 0.380707, 0.382918, 0.384131, 0.386943, 0.390079, 0.391118", \
            "0.372704, 0.377093, 0.379935, 0.382741, 0.384732, 0.388203, 0.389224", \
            "0.368401, 0.373065, 0.376404, 0.380175, 0.383725, 0.386959, 0.388856", \
            "0.366979, 0.371148, 0.373598, 0.377468, 0.38162, 0.385238, 0.388205", \
            "0.37359, 0.376198, 0.376256, 0.377522, 0.380616, 0.384524, 0.388421", \
            "0.397013, 0.396882, 0.392625, 0.388606, 0.386422, 0.386956, 0.388796", \
            "0.45493, 0.451067, 0.440594, 0.427317, 0.413859, 0.403411, 0.397889" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0274017, -0.0255994, -0.0240401, -0.0229333, -0.0222957, -0.0220711, -0.0220809", \
            "-0.0311382, -0.0285519, -0.0262318, -0.0243226, -0.0230248, -0.0223298, -0.0218597", \
            "-0.0355021, -0.032801, -0.0295365, -0.0266021, -0.0244544, -0.0230656, -0.0223117", \
            "-0.0391029, -0.0368736, -0.0336537, -0.0299685, -0.0266906, -0.0244961, -0.0232215", \
            "-0.0397, -0.038529, -0.036444, -0.0332967, -0.0296655, -0.0264534, -0.0244382", \
            "-0.0309968, -0.0317557, -0.0321997, -0.031763, -0.0300625, -0.0275692, -0.0253232", \
            "0.00643768, 0.00110596, -0.00544645, -0.0120198, -0.017298, -0.0203634, -0.021514" \
          );
        }
      }
    }
  }
}
