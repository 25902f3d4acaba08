library (ubage_asap7_L_tt_eol_ids) {
  comment : "written by ubage build: end-of-life tt_eol_ids view of ASAP7 L cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 2, each device's drain current scaled by the Idsat loss of its one-shot shift. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 247.388;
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
      value : 73.8841;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 110.587;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 112.329;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 273.457;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 113.899;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 280.193;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 289.888;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 724.868;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 247.388;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.527473;
      rise_capacitance : 0.527473;
      fall_capacitance : 0.526677;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.483391;
      rise_capacitance : 0.483391;
      fall_capacitance : 0.474403;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.496144;
      rise_capacitance : 0.496144;
      fall_capacitance : 0.48633;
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
            "6.69746, 8.75754, 12.7408, 20.5337, 35.9863, 66.7922, 128.343", \
            "7.94162, 9.99021, 13.9915, 21.8189, 37.301, 68.1219, 129.703", \
            "10.2717, 12.6163, 16.5926, 24.436, 39.9465, 70.79, 132.36", \
            "13.4368, 16.5768, 21.6822, 29.8072, 45.3151, 76.1763, 137.744", \
            "17.9756, 22.1395, 28.9731, 39.7054, 56.2351, 87.0579, 148.618", \
            "24.5845, 30.1443, 39.2493, 53.6355, 75.6944, 109.065, 170.559", \
            "34.2621, 41.7866, 54.0522, 73.2768, 102.891, 147.652, 214.784" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.67063, 12.975, 21.5919, 38.8115, 73.2949, 142.22, 280.096", \
            "9.18957, 13.2405, 21.6126, 38.8248, 73.2948, 142.204, 280.121", \
            "11.2808, 14.9448, 22.7694, 39.2271, 73.2945, 142.197, 280.048", \
            "15.967, 19.7033, 26.7217, 42.0261, 74.5793, 142.247, 280.076", \
            "23.012, 28.0246, 36.3262, 50.4435, 80.7609, 145.347, 280.331", \
            "34.7882, 41.2294, 51.8662, 69.2432, 97.9938, 158.234, 287.033", \
            "54.7429, 63.3552, 77.1847, 99.4399, 134.949, 193.161, 313.22" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.80997, 10.4212, 15.5162, 25.5587, 45.5339, 85.4115, 165.111", \
            "8.7622, 11.3794, 16.4977, 26.5778, 46.5714, 86.4663, 166.191", \
            "10.6688, 13.5078, 18.6067, 28.6945, 48.7157, 88.613, 168.329", \
            "13.0629, 16.7471, 22.8936, 33.1202, 53.1095, 92.9952, 172.708", \
            "16.0857, 20.8346, 28.7617, 41.5252, 62.1599, 101.945, 181.555", \
            "19.6191, 25.787, 36.0751, 52.6812, 78.7844, 120.24, 199.627", \
            "23.1628, 31.2731, 44.7608, 66.376, 100.449, 153.285, 236.427" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6095, 18.1589, 29.2526, 51.4262, 95.8049, 184.55, 362.018", \
            "13.1181, 18.377, 29.2252, 51.4296, 95.8056, 184.52, 362.044", \
            "15.2129, 20.0934, 30.3408, 51.7187, 95.8044, 184.525, 361.989", \
            "20.0599, 24.6347, 34.1839, 54.3781, 96.7717, 184.553, 362.047", \
            "25.9384, 32.1716, 43.367, 62.4175, 102.505, 186.854, 362.051", \
            "37.4467, 44.6444, 57.2133, 79.5956, 118.824, 198.764, 367.002", \
            "57.7969, 66.9745, 82.0479, 107.591, 152.305, 231.72, 391.504" \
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
            "7.52005, 9.52249, 13.4483, 21.2105, 36.6542, 67.5047, 129.156", \
            "8.77332, 10.7845, 14.7309, 22.516, 37.9761, 68.8182, 130.492", \
            "11.3193, 13.4362, 17.3761, 25.1703, 40.6494, 71.4949, 133.141", \
            "15.0305, 17.8729, 22.653, 30.5972, 46.0639, 76.9167, 138.538", \
            "20.3931, 24.1396, 30.5055, 40.7928, 57.0524, 87.8525, 149.45", \
            "28.4265, 33.3479, 41.7253, 55.4188, 76.9008, 109.949, 171.448", \
            "40.7843, 47.3077, 58.398, 76.4295, 105.013, 149.023, 215.766" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.2385, 14.5615, 23.2079, 40.5106, 75.1208, 144.308, 282.709", \
            "10.7269, 14.8414, 23.274, 40.5088, 75.1027, 144.33, 282.695", \
            "12.6627, 16.4431, 24.4025, 40.9755, 75.1027, 144.332, 282.648", \
            "17.3941, 21.0079, 28.2513, 43.7235, 76.4682, 144.424, 282.633", \
            "24.891, 29.6727, 37.688, 52.0107, 82.5878, 147.52, 283.035", \
            "37.1892, 43.3137, 53.6338, 70.7057, 99.6787, 160.271, 289.68", \
            "57.9996, 66.1628, 79.5145, 101.315, 136.539, 194.875, 315.698" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.63263, 11.2002, 16.2492, 26.2568, 46.2126, 86.0775, 165.778", \
            "9.37256, 11.9528, 17.0291, 27.0659, 47.0255, 86.9071, 166.622", \
            "10.6568, 13.4765, 18.5656, 28.622, 48.6226, 88.5065, 168.218", \
            "12.372, 15.6922, 21.5238, 31.8281, 51.8264, 91.7211, 171.395", \
            "14.496, 18.7168, 25.8157, 37.7169, 58.4069, 98.2535, 177.923", \
            "16.6121, 22.108, 31.282, 46.1118, 70.2416, 111.643, 191.155", \
            "17.7529, 24.9674, 37.0243, 56.3614, 86.7508, 135.386, 218.107" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6446, 18.1704, 29.2497, 51.4347, 95.7928, 184.55, 362.018", \
            "13.0276, 18.3806, 29.2844, 51.4345, 95.7999, 184.52, 361.983", \
            "14.4657, 19.5634, 30.1323, 51.769, 95.8062, 184.531, 362.038", \
            "18.3615, 23.1358, 32.9125, 53.6406, 96.6789, 184.554, 362.041", \
            "24.613, 30.0244, 40.4546, 59.7687, 100.772, 186.481, 362.172", \
            "36.7072, 42.6985, 53.6249, 74.3616, 113.397, 195.056, 365.986", \
            "57.2794, 64.9392, 77.8111, 100.408, 142.189, 220.867, 383.528" \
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
            "8.20972, 10.2369, 14.1939, 21.9872, 37.458, 68.3257, 130.002", \
            "9.48649, 11.5246, 15.4949, 23.2991, 38.7707, 69.6347, 131.322", \
            "12.1629, 14.2073, 18.1755, 25.9801, 41.463, 72.3101, 133.975", \
            "16.3384, 19.0127, 23.5865, 31.446, 46.9121, 77.7532, 139.372", \
            "22.4156, 25.9058, 31.9477, 41.8957, 57.9498, 88.729, 150.311", \
            "31.7228, 36.1981, 44.0427, 57.1776, 78.1637, 110.912, 172.357", \
            "46.6772, 52.4602, 62.5801, 79.5574, 107.173, 150.451, 216.772" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.903, 16.1972, 24.8144, 42.0715, 76.6753, 145.913, 284.324", \
            "12.3681, 16.4899, 24.8794, 42.0878, 76.687, 145.884, 284.267", \
            "14.2055, 18.041, 25.9888, 42.5656, 76.7035, 145.892, 284.324", \
            "18.9671, 22.4622, 29.7712, 45.2783, 78.0302, 146.023, 284.32", \
            "26.8914, 31.3949, 39.1697, 53.4778, 84.1121, 149.131, 284.72", \
            "39.8188, 45.5943, 55.5129, 72.2054, 100.993, 161.789, 291.338", \
            "61.7399, 69.3995, 82.0538, 103.275, 137.862, 196.188, 317.234" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.9971, 11.5619, 16.605, 26.6073, 46.5698, 86.4237, 166.135", \
            "9.5841, 12.1678, 17.243, 27.2767, 47.2435, 87.1357, 166.838", \
            "10.4237, 13.1618, 18.2547, 28.3198, 48.3207, 88.2259, 167.952", \
            "11.3734, 14.3887, 19.9384, 30.2162, 50.2161, 90.1083, 169.819", \
            "12.3066, 15.9645, 22.3048, 33.5391, 54.1213, 93.9429, 173.616", \
            "12.3168, 17.0915, 25.0654, 38.2331, 60.8764, 101.989, 181.449", \
            "9.88449, 16.1305, 26.5702, 43.3527, 70.2544, 115.727, 197.817" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.642, 18.1691, 29.2558, 51.4376, 95.8018, 184.546, 362.008", \
            "12.8421, 18.2709, 29.2718, 51.4371, 95.8003, 184.544, 362.048", \
            "13.741, 19.0179, 29.8094, 51.6718, 95.7961, 184.521, 362.024", \
            "16.4177, 21.4757, 31.6157, 52.9114, 96.4693, 184.596, 361.982", \
            "21.9262, 27.0308, 37.2042, 57.1901, 99.2927, 186.054, 362.277", \
            "33.8216, 38.9912, 48.8905, 68.8488, 108.652, 192.118, 365.242", \
            "54.8766, 61.0969, 72.1447, 92.5903, 132.282, 211.667, 377.948" \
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
            "0.279492, 0.28662, 0.293325, 0.298261, 0.29917, 0.302664, 0.299774", \
            "0.272626, 0.279393, 0.287186, 0.29464, 0.299742, 0.30112, 0.301466", \
            "0.270451, 0.274584, 0.28162, 0.288859, 0.296397, 0.301264, 0.300279", \
            "0.283293, 0.282626, 0.283615, 0.288391, 0.293529, 0.298291, 0.300558", \
            "0.327746, 0.320653, 0.312329, 0.30564, 0.302785, 0.302891, 0.303725", \
            "0.434187, 0.420336, 0.400189, 0.375682, 0.352121, 0.334057, 0.322578", \
            "0.663501, 0.642546, 0.609192, 0.561902, 0.504527, 0.445792, 0.396243" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0380951, -0.0338827, -0.0299857, -0.0270651, -0.0253024, -0.0243515, -0.0236742", \
            "-0.0434834, -0.0391277, -0.0341317, -0.0299192, -0.0269596, -0.0252074, -0.0243882", \
            "-0.0440434, -0.0416172, -0.0376786, -0.0329751, -0.0291223, -0.0264849, -0.0250126", \
            "-0.0313123, -0.0331696, -0.0337268, -0.0323419, -0.0296878, -0.0271537, -0.0255311", \
            "0.00993163, 0.0019132, -0.00733917, -0.015382, -0.0202994, -0.0224052, -0.023083", \
            "0.110312, 0.0941394, 0.0720508, 0.046721, 0.0228493, 0.00451335, -0.00755286", \
            "0.331531, 0.305535, 0.26634, 0.214627, 0.156213, 0.100153, 0.0545183" \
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
            "0.339657, 0.343847, 0.346929, 0.349982, 0.352075, 0.352002, 0.354537", \
            "0.334124, 0.338673, 0.343081, 0.347281, 0.350563, 0.352355, 0.353719", \
            "0.333049, 0.336234, 0.340017, 0.344467, 0.348398, 0.352052, 0.352744", \
            "0.346785, 0.346367, 0.34564, 0.34685, 0.349284, 0.352284, 0.353337", \
            "0.392945, 0.38701, 0.3779, 0.368869, 0.362613, 0.359462, 0.35789", \
            "0.504222, 0.492052, 0.471343, 0.444863, 0.417735, 0.395163, 0.379394", \
            "0.744729, 0.726101, 0.69265, 0.643237, 0.58084, 0.51596, 0.460191" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0319154, -0.0294478, -0.0272347, -0.0255733, -0.0245405, -0.0239593, -0.023796", \
            "-0.0364693, -0.0334548, -0.0302155, -0.0275276, -0.025659, -0.0246196, -0.0240802", \
            "-0.0389248, -0.0365625, -0.0333396, -0.0299432, -0.0273585, -0.0255908, -0.0245997", \
            "-0.0312192, -0.0315271, -0.0310354, -0.0295207, -0.0275012, -0.0258462, -0.0248371", \
            "0.00474319, -0.00144149, -0.00836021, -0.0143274, -0.0184036, -0.0207094, -0.0218931", \
            "0.105715, 0.09002, 0.0690527, 0.0457213, 0.0240025, 0.00679765, -0.00545958", \
            "0.336408, 0.310125, 0.270127, 0.217592, 0.159362, 0.104485, 0.0592777" \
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
            "0.4001, 0.404005, 0.406088, 0.408364, 0.4106, 0.410679, 0.41062", \
            "0.39643, 0.400366, 0.403209, 0.406134, 0.409061, 0.411504, 0.41408", \
            "0.397201, 0.400388, 0.402265, 0.404901, 0.408048, 0.411031, 0.412595", \
            "0.412494, 0.412903, 0.410581, 0.409833, 0.410336, 0.412193, 0.413618", \
            "0.461214, 0.456555, 0.446395, 0.435507, 0.42682, 0.42159, 0.419123", \
            "0.579461, 0.56823, 0.5462, 0.517553, 0.487224, 0.46124, 0.443153", \
            "0.837567, 0.819275, 0.783432, 0.729855, 0.661714, 0.590452, 0.528912" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0317261, -0.0292909, -0.027156, -0.0255051, -0.0245389, -0.0240278, -0.0237893", \
            "-0.0363416, -0.0332473, -0.03012, -0.0274702, -0.0256257, -0.0245582, -0.0240693", \
            "-0.0396687, -0.0371149, -0.0336643, -0.0301169, -0.0274176, -0.0256212, -0.0246265", \
            "-0.0342598, -0.0338905, -0.0326201, -0.0304357, -0.0279357, -0.0261421, -0.025005", \
            "-0.00133272, -0.00614623, -0.0114712, -0.0160222, -0.0188601, -0.020643, -0.0216394", \
            "0.101363, 0.0868003, 0.0674093, 0.0457554, 0.0255312, 0.00906099, -0.0032395", \
            "0.349531, 0.323048, 0.282665, 0.229686, 0.170917, 0.115481, 0.0693635" \
          );
        }
      }
    }
  }
}
