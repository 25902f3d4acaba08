library (ubage_asap7_SL_tt_eol_dc) {
  comment : "written by ubage build: end-of-life tt_eol_dc view of ASAP7 SL cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 3, BTI of DC stress at full gate drive with no recovery plus the one-shot HCI shift. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 901.168;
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
      value : 308.379;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 492.838;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 494.608;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1287.28;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 495.949;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1301.96;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1321.35;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1506.98;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 901.168;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.536883;
      rise_capacitance : 0.536883;
      fall_capacitance : 0.536319;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.492149;
      rise_capacitance : 0.492149;
      fall_capacitance : 0.48693;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.506377;
      rise_capacitance : 0.506377;
      fall_capacitance : 0.498809;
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
            "6.07347, 7.91445, 11.4763, 18.4493, 32.2564, 59.7833, 114.764", \
            "7.2881, 9.10259, 12.6656, 19.6638, 33.4883, 61.0324, 116.03", \
            "9.39048, 11.5724, 15.1825, 22.1581, 35.9966, 63.5422, 118.55", \
            "12.3981, 15.2018, 19.8746, 27.3443, 41.1358, 68.6525, 123.61", \
            "16.9917, 20.644, 26.6888, 36.4235, 51.6866, 79.0868, 133.96", \
            "24.0328, 28.9019, 36.8833, 49.5819, 69.4922, 100.367, 154.996", \
            "35.037, 41.5928, 52.3433, 69.2023, 95.3022, 135.612, 197.712" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.78431, 11.6536, 19.3801, 34.86, 65.7995, 127.662, 251.479", \
            "8.4672, 12.0501, 19.511, 34.8591, 65.8017, 127.694, 251.459", \
            "10.6593, 13.9092, 20.8416, 35.4929, 65.8164, 127.692, 251.449", \
            "15.2592, 18.8678, 25.0326, 38.6297, 67.5855, 127.947, 251.441", \
            "22.8351, 27.2045, 34.703, 47.5142, 74.2757, 131.8, 252.218", \
            "36.3199, 41.8716, 51.0557, 66.5057, 92.4463, 145.816, 260.249", \
            "60.0927, 67.5568, 79.432, 98.7464, 130.059, 182.642, 288.881" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.8057, 9.08337, 13.529, 22.2932, 39.7191, 74.4929, 143.994", \
            "7.65365, 9.91676, 14.3674, 23.1502, 40.5887, 75.3815, 144.899", \
            "8.97917, 11.6941, 16.2095, 24.9669, 42.3982, 77.1887, 146.714", \
            "10.5336, 13.8503, 19.5022, 28.8199, 46.188, 80.914, 150.374", \
            "12.2526, 16.4355, 23.5036, 35.1613, 54.048, 88.6257, 157.936", \
            "13.5636, 18.9551, 27.9939, 42.7347, 66.4794, 104.491, 173.522", \
            "13.1698, 20.218, 31.989, 50.9459, 81.1262, 129.122, 205.369" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.4661, 16.4709, 26.4613, 46.4424, 86.3954, 166.303, 326.159", \
            "12.3229, 16.9773, 26.6022, 46.4377, 86.3908, 166.316, 326.157", \
            "14.7027, 19.0234, 28.1038, 47.1162, 86.393, 166.319, 326.142", \
            "19.2466, 24.0897, 32.4647, 50.4659, 88.1696, 166.454, 326.155", \
            "25.8865, 31.3989, 41.6649, 59.3024, 95.2015, 170.271, 326.62", \
            "39.02, 45.404, 56.4462, 76.6812, 112.967, 184.67, 334.515", \
            "62.714, 70.9037, 84.2818, 106.898, 147.045, 220.092, 363.715" \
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
            "6.81408, 8.60393, 12.1162, 19.0478, 32.8525, 60.3872, 115.45", \
            "8.0277, 9.81405, 13.3314, 20.2795, 34.0905, 61.6451, 116.688", \
            "10.3948, 12.3848, 15.8818, 22.8171, 36.6187, 64.1645, 119.215", \
            "13.9166, 16.4537, 20.8265, 28.0701, 41.8069, 69.3077, 124.316", \
            "19.4077, 22.6445, 28.2239, 37.5204, 52.4433, 79.7976, 134.684", \
            "28.1769, 32.3857, 39.5972, 51.5127, 70.7783, 101.202, 155.791", \
            "42.5581, 48.122, 57.6245, 73.1399, 97.9211, 137.23, 198.71" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.37507, 13.2456, 21.0077, 36.5469, 67.6178, 129.745, 253.944", \
            "10.0147, 13.6727, 21.1615, 36.5504, 67.6192, 129.719, 253.883", \
            "12.1081, 15.4557, 22.4872, 37.2288, 67.6887, 129.729, 253.884", \
            "16.9452, 20.2923, 26.6261, 40.317, 69.4389, 130.064, 253.973", \
            "25.0414, 29.1759, 36.4033, 49.1371, 76.152, 133.845, 254.716", \
            "39.3545, 44.5749, 53.3418, 68.3394, 94.2586, 147.858, 262.736", \
            "64.8746, 71.8476, 83.0522, 101.284, 132.233, 184.464, 291.274" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.47495, 9.71998, 14.1309, 22.8641, 40.2688, 75.0426, 144.538", \
            "7.99943, 10.2483, 14.679, 23.4388, 40.8609, 75.6323, 145.16", \
            "8.70246, 11.2757, 15.8265, 24.5806, 42.0103, 76.7928, 146.299", \
            "9.5855, 12.5528, 17.7801, 27.0535, 44.4256, 79.1569, 148.622", \
            "10.3146, 14.0064, 20.3118, 30.9607, 49.5304, 84.1524, 153.48", \
            "9.9524, 14.6717, 22.6935, 35.8434, 57.4263, 94.4944, 163.639", \
            "6.3618, 12.5049, 22.9562, 39.9083, 66.9095, 110.408, 184.506" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5494, 16.5076, 26.4647, 46.4348, 86.3993, 166.301, 326.086", \
            "12.1757, 16.9562, 26.662, 46.4529, 86.3983, 166.319, 326.145", \
            "14.0106, 18.4413, 27.7831, 47.0978, 86.4865, 166.316, 326.133", \
            "18.1107, 22.8069, 31.1941, 49.5111, 87.8594, 166.598, 326.135", \
            "25.3757, 30.0772, 39.2237, 56.733, 93.0499, 169.407, 326.739", \
            "39.0721, 44.367, 53.9653, 72.251, 107.767, 180.11, 332.458", \
            "63.3613, 70.0253, 81.467, 101.53, 138.483, 209.564, 354.3" \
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
            "7.43135, 9.24536, 12.7789, 19.7389, 33.5565, 61.1, 116.167", \
            "8.66135, 10.4759, 14.0152, 20.9763, 34.7942, 62.3532, 117.39", \
            "11.2049, 13.0846, 16.5998, 23.5397, 37.3396, 64.8802, 119.938", \
            "15.1666, 17.5513, 21.7326, 28.8389, 42.5626, 70.044, 125.044", \
            "21.4518, 24.4187, 29.6708, 38.6203, 53.2781, 80.5792, 135.432", \
            "31.8934, 35.6183, 42.2015, 53.4398, 72.1151, 102.107, 156.605", \
            "49.8365, 54.6052, 63.0202, 77.1963, 100.662, 138.925, 199.745" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0673, 14.9001, 22.6226, 38.1229, 69.1719, 131.291, 255.473", \
            "11.6834, 15.3325, 22.8082, 38.138, 69.174, 131.295, 255.526", \
            "13.7362, 17.1038, 24.1225, 38.8302, 69.295, 131.296, 255.554", \
            "18.7524, 21.8646, 28.2538, 41.9622, 71.0423, 131.666, 255.561", \
            "27.3808, 31.2804, 38.1746, 50.7591, 77.7739, 135.453, 256.371", \
            "42.6862, 47.4696, 55.7837, 70.2954, 95.7705, 149.433, 264.364", \
            "70.4281, 76.6833, 86.9037, 104.308, 134.374, 185.872, 292.799" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.76804, 10.0167, 14.4275, 23.1551, 40.5724, 75.3368, 144.845", \
            "8.06479, 10.3185, 14.7535, 23.5124, 40.9384, 75.7184, 145.25", \
            "8.26942, 10.7102, 15.2384, 23.9976, 41.4368, 76.2205, 145.724", \
            "8.2962, 10.979, 15.8732, 25.0033, 42.3741, 77.12, 146.578", \
            "7.57033, 10.8186, 16.4548, 26.3536, 44.5096, 79.1418, 148.442", \
            "4.69929, 8.79212, 15.8029, 27.5084, 47.484, 83.6351, 152.695", \
            "-3.37853, 1.89793, 10.9249, 25.7095, 49.6797, 89.8569, 162.003" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5349, 16.5054, 26.4738, 46.4448, 86.3881, 166.316, 326.16", \
            "11.9055, 16.7649, 26.5776, 46.4379, 86.3968, 166.322, 326.147", \
            "13.1265, 17.7253, 27.3156, 46.891, 86.4935, 166.311, 326.165", \
            "16.297, 20.8838, 29.7346, 48.5377, 87.4667, 166.597, 326.162", \
            "23.3483, 27.5651, 36.303, 54.0829, 91.1779, 168.644, 326.744", \
            "37.5402, 41.9775, 50.4643, 67.563, 102.836, 176.457, 330.95", \
            "62.8355, 68.1667, 77.7713, 95.6188, 129.956, 200.237, 347.245" \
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
            "0.281643, 0.288853, 0.295436, 0.301886, 0.30509, 0.309167, 0.30616", \
            "0.277155, 0.282895, 0.290487, 0.298113, 0.302031, 0.307091, 0.30575", \
            "0.282096, 0.284341, 0.289028, 0.295306, 0.301306, 0.305516, 0.304598", \
            "0.312219, 0.308035, 0.304466, 0.303316, 0.305234, 0.30736, 0.307015", \
            "0.394465, 0.382281, 0.366221, 0.349071, 0.334703, 0.325679, 0.319899", \
            "0.579248, 0.558993, 0.527803, 0.486641, 0.44089, 0.398936, 0.366507", \
            "0.966741, 0.938835, 0.89238, 0.822057, 0.729349, 0.625777, 0.527981" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0391783, -0.0350727, -0.0310855, -0.0280359, -0.0260583, -0.024963, -0.0245373", \
            "-0.0420357, -0.0386061, -0.0343073, -0.0304265, -0.0275817, -0.0257992, -0.0249427", \
            "-0.0355494, -0.035319, -0.0337547, -0.031043, -0.0283594, -0.0263952, -0.025317", \
            "-0.00623065, -0.011943, -0.0175763, -0.0214721, -0.0232551, -0.0238212, -0.0240385", \
            "0.0716164, 0.0576496, 0.0396467, 0.0206726, 0.00449817, -0.00704896, -0.014528", \
            "0.249125, 0.224984, 0.189698, 0.145482, 0.0987309, 0.0572297, 0.0256219", \
            "0.627567, 0.592196, 0.536056, 0.45647, 0.358607, 0.255657, 0.163087" \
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
            "0.347325, 0.351376, 0.355142, 0.358237, 0.359679, 0.362639, 0.362528", \
            "0.343737, 0.347653, 0.351576, 0.355463, 0.35914, 0.360237, 0.360619", \
            "0.34982, 0.351135, 0.352858, 0.355617, 0.358649, 0.361255, 0.363708", \
            "0.381924, 0.377968, 0.372345, 0.368027, 0.365933, 0.365025, 0.364762", \
            "0.469163, 0.457751, 0.440123, 0.419875, 0.401252, 0.387392, 0.377174", \
            "0.666367, 0.647422, 0.614534, 0.569354, 0.517619, 0.468836, 0.430392", \
            "1.08106, 1.05461, 1.00694, 0.932084, 0.830021, 0.713962, 0.603798" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0336145, -0.0309191, -0.0284143, -0.0265042, -0.0253241, -0.0247207, -0.0244668", \
            "-0.0373589, -0.0345303, -0.0312581, -0.0285248, -0.026559, -0.0253246, -0.0247764", \
            "-0.0342831, -0.0332723, -0.0314103, -0.0290815, -0.02725, -0.0258355, -0.0249994", \
            "-0.00910297, -0.0132341, -0.017276, -0.0202456, -0.0219803, -0.0229294, -0.023397", \
            "0.0695104, 0.0561903, 0.0393083, 0.021786, 0.00651369, -0.0050667, -0.0129776", \
            "0.258225, 0.233482, 0.197173, 0.152024, 0.105019, 0.0632268, 0.0305842", \
            "0.663289, 0.627071, 0.56869, 0.485056, 0.382129, 0.27495, 0.178873" \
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
            "0.413147, 0.416852, 0.418745, 0.421379, 0.423572, 0.42575, 0.426999", \
            "0.411238, 0.414386, 0.416929, 0.419573, 0.421743, 0.424543, 0.425481", \
            "0.419158, 0.420489, 0.420294, 0.421108, 0.422893, 0.424777, 0.425386", \
            "0.453999, 0.450621, 0.443248, 0.436756, 0.432229, 0.429755, 0.428609", \
            "0.548026, 0.537255, 0.517649, 0.494234, 0.47213, 0.455272, 0.443467", \
            "0.762866, 0.743805, 0.707587, 0.657202, 0.598936, 0.54369, 0.500303", \
            "1.21819, 1.19075, 1.13777, 1.05397, 0.93912, 0.808666, 0.68598" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0334482, -0.0307662, -0.0283106, -0.0264524, -0.0252785, -0.0247636, -0.0246272", \
            "-0.0377528, -0.0346919, -0.0314279, -0.0285529, -0.0265731, -0.0253707, -0.0247314", \
            "-0.0365071, -0.034969, -0.0325495, -0.0297684, -0.0275666, -0.0261081, -0.0251096", \
            "-0.0137665, -0.0167546, -0.019545, -0.0214345, -0.0224145, -0.0229135, -0.0232462", \
            "0.0664566, 0.054229, 0.0387003, 0.022472, 0.00820423, -0.00326688, -0.0113633", \
            "0.271691, 0.246696, 0.210016, 0.164312, 0.116585, 0.0735927, 0.0390112", \
            "0.719599, 0.682464, 0.62189, 0.534174, 0.425469, 0.311791, 0.209269" \
          );
        }
      }
    }
  }
}
