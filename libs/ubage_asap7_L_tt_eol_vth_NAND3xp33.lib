library (ubage_asap7_L_tt_eol_vth) {
  comment : "written by ubage build: end-of-life tt_eol_vth view of ASAP7 L cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 1, one-shot threshold shifts from the fresh stress transient. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 152.7;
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
      value : 56.1795;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 79.1008;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 81.874;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 183.572;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 88.5661;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 208.515;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 229.027;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 294.763;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 152.7;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.522836;
      rise_capacitance : 0.522836;
      fall_capacitance : 0.522101;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.478497;
      rise_capacitance : 0.478497;
      fall_capacitance : 0.469033;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.490534;
      rise_capacitance : 0.490534;
      fall_capacitance : 0.480339;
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
            "6.77287, 8.8305, 12.8032, 20.574, 35.9781, 66.6837, 128.032", \
            "8.11177, 10.1668, 14.1628, 21.9741, 37.4069, 68.1362, 129.516", \
            "10.7189, 12.9878, 16.9733, 24.8086, 40.2706, 71.0336, 132.417", \
            "14.4008, 17.5388, 22.5712, 30.5926, 46.0873, 76.8632, 138.262", \
            "19.766, 24.0248, 30.9293, 41.5643, 57.8417, 88.6387, 150.033", \
            "27.8158, 33.5676, 42.9359, 57.5433, 79.4801, 112.368, 173.72", \
            "40.1659, 47.995, 60.6983, 80.5366, 110.677, 155.286, 221.393" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.55875, 12.8146, 21.3287, 38.3551, 72.4172, 140.529, 276.761", \
            "8.99721, 13.0085, 21.3246, 38.358, 72.4151, 140.503, 276.794", \
            "10.9825, 14.5975, 22.3539, 38.6742, 72.3991, 140.507, 276.735", \
            "15.6563, 19.2201, 26.1106, 41.243, 73.4856, 140.519, 276.775", \
            "22.565, 27.4833, 35.5543, 49.3289, 79.2121, 143.228, 276.839", \
            "33.6728, 40.1936, 50.8858, 67.8151, 95.8122, 155.317, 282.646", \
            "52.0222, 60.8943, 75.0415, 97.4276, 132.276, 189.035, 307.346" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.84657, 10.4591, 15.554, 25.6091, 45.6169, 85.551, 165.375", \
            "8.8181, 11.4408, 16.5677, 26.6584, 46.6873, 86.6468, 166.487", \
            "10.7633, 13.599, 18.7188, 28.828, 48.8847, 88.8539, 168.7", \
            "13.1394, 16.8873, 23.0728, 33.3215, 53.3704, 93.3421, 173.181", \
            "15.9164, 20.8263, 28.9547, 41.8519, 62.546, 102.45, 182.254", \
            "18.7592, 25.1897, 35.8759, 52.9502, 79.3948, 120.982, 200.624", \
            "20.705, 29.199, 43.2831, 65.7461, 100.864, 154.475, 237.912" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5069, 18.0277, 29.0586, 51.1195, 95.2391, 183.508, 360.009", \
            "12.9862, 18.2178, 29.04, 51.1201, 95.2428, 183.505, 359.996", \
            "15.0701, 19.9256, 30.0945, 51.3823, 95.2437, 183.504, 360.03", \
            "19.8794, 24.4437, 33.9427, 53.9758, 96.1475, 183.494, 360.024", \
            "25.5415, 31.8926, 43.0601, 62.0155, 101.858, 185.734, 360.005", \
            "36.2865, 43.6785, 56.623, 79.1734, 118.136, 197.607, 364.862", \
            "54.9996, 64.4248, 80.0428, 106.352, 151.455, 230.42, 389.013" \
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
            "7.59354, 9.59005, 13.5048, 21.2445, 36.6424, 67.3903, 128.84", \
            "8.951, 10.9614, 14.8973, 22.6606, 38.0768, 68.8288, 130.298", \
            "11.7458, 13.8179, 17.7591, 25.5414, 40.9742, 71.7386, 133.196", \
            "15.9801, 18.8133, 23.5186, 31.3907, 46.8388, 77.6065, 139.058", \
            "22.1412, 25.9869, 32.4181, 42.6187, 58.6699, 89.4345, 150.869", \
            "31.4385, 36.5784, 45.2712, 59.2229, 80.6289, 113.235, 174.61", \
            "46.0045, 52.8852, 64.5043, 83.2954, 112.562, 156.546, 222.366" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.0795, 14.3497, 22.8893, 39.9847, 74.1814, 142.54, 279.295", \
            "10.4846, 14.5609, 22.9272, 39.995, 74.1763, 142.57, 279.29", \
            "12.3163, 16.0656, 23.9273, 40.3257, 74.1905, 142.568, 279.217", \
            "16.9601, 20.45, 27.6129, 42.9033, 75.289, 142.567, 279.235", \
            "24.2909, 29.0062, 36.83, 50.8612, 80.9902, 145.255, 279.298", \
            "35.8559, 42.1058, 52.512, 69.1444, 97.4924, 157.308, 285.138", \
            "54.7058, 63.1448, 76.8416, 98.9665, 133.714, 190.843, 309.861" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.6763, 11.2455, 16.2971, 26.3119, 46.2984, 86.2322, 166.051", \
            "9.4721, 12.0554, 17.1337, 27.179, 47.1762, 87.1094, 166.954", \
            "10.8548, 13.6574, 18.7562, 28.8337, 48.856, 88.802, 168.637", \
            "12.6569, 16.0089, 21.8645, 32.1836, 52.2328, 92.2005, 172.035", \
            "14.7182, 19.069, 26.3127, 38.3309, 59.0869, 99.0512, 178.884", \
            "16.4271, 22.174, 31.6994, 46.9266, 71.3757, 112.943, 192.71", \
            "16.6087, 24.2068, 36.8417, 56.9064, 88.1968, 137.543, 220.695" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.538, 18.0396, 29.06, 51.1102, 95.2507, 183.496, 360.025", \
            "12.8859, 18.2255, 29.0842, 51.1127, 95.2467, 183.513, 360.038", \
            "14.2793, 19.3723, 29.8941, 51.4357, 95.2395, 183.502, 360.043", \
            "18.0727, 22.8544, 32.5744, 53.2552, 96.0902, 183.522, 359.983", \
            "24.0027, 29.5584, 39.9662, 59.2035, 100.089, 185.349, 360.057", \
            "35.2875, 41.4276, 52.6249, 73.52, 112.626, 193.799, 363.818", \
            "54.2139, 61.9504, 75.3264, 98.5676, 140.741, 219.222, 381.265" \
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
            "8.28244, 10.3046, 14.2469, 22.0136, 37.4361, 68.2096, 129.683", \
            "9.66883, 11.7033, 15.663, 23.4449, 38.873, 69.6361, 131.127", \
            "12.5649, 14.5915, 18.5578, 26.352, 41.7904, 72.5532, 134.022", \
            "17.2641, 19.9263, 24.4229, 32.2474, 47.6876, 78.4452, 139.895", \
            "24.0871, 27.6763, 33.8028, 43.6745, 59.5694, 90.3111, 151.732", \
            "34.3919, 39.141, 47.3605, 60.8311, 81.8018, 114.154, 175.513", \
            "50.7994, 57.0127, 67.8284, 85.7946, 114.368, 157.782, 223.316" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6882, 15.9366, 24.446, 41.4989, 75.6912, 144.096, 280.85", \
            "12.0599, 16.1395, 24.4891, 41.516, 75.6974, 144.076, 280.813", \
            "13.776, 17.5617, 25.4557, 41.8664, 75.7023, 144.09, 280.835", \
            "18.3606, 21.8153, 29.0425, 44.4054, 76.794, 144.117, 280.805", \
            "26.0918, 30.5606, 38.1322, 52.2426, 82.4897, 146.812, 280.913", \
            "38.1468, 44.1457, 54.1116, 70.5079, 98.8325, 158.846, 286.734", \
            "57.6125, 65.6602, 78.9555, 100.57, 134.988, 192.016, 311.471" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.06718, 11.6302, 16.6774, 26.6967, 46.6862, 86.6131, 166.441", \
            "9.74269, 12.3267, 17.4034, 27.446, 47.446, 87.391, 167.236", \
            "10.7464, 13.4695, 18.5607, 28.6443, 48.6825, 88.6542, 168.487", \
            "11.9218, 14.9502, 20.5249, 30.8044, 50.8545, 90.8313, 170.653", \
            "13.1237, 16.8405, 23.259, 34.5841, 55.2214, 95.1829, 175.018", \
            "13.3114, 18.283, 26.4836, 39.8962, 62.812, 104.102, 183.838", \
            "10.8979, 17.5247, 28.4649, 45.822, 73.3127, 119.385, 201.942" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5348, 18.0421, 29.0561, 51.1187, 95.2383, 183.486, 360.01", \
            "12.7052, 18.1136, 29.0744, 51.1154, 95.2429, 183.516, 359.993", \
            "13.5541, 18.8213, 29.5642, 51.3222, 95.2521, 183.513, 360.014", \
            "16.1013, 21.1309, 31.287, 52.5132, 95.8623, 183.551, 360.047", \
            "21.1288, 26.3574, 36.5851, 56.6417, 98.5407, 184.881, 360.189", \
            "31.871, 37.2233, 47.4775, 67.7424, 107.595, 190.76, 362.955", \
            "51.204, 57.517, 68.8248, 89.7755, 130.063, 209.55, 375.201" \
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
            "0.276904, 0.283874, 0.291055, 0.296049, 0.298971, 0.300707, 0.299552", \
            "0.268967, 0.276166, 0.28438, 0.292512, 0.295662, 0.299954, 0.299195", \
            "0.264482, 0.26935, 0.277265, 0.285762, 0.293443, 0.298635, 0.298513", \
            "0.272134, 0.272604, 0.275361, 0.281289, 0.288592, 0.295456, 0.297446", \
            "0.30491, 0.299644, 0.294029, 0.290986, 0.291979, 0.29508, 0.298155", \
            "0.38641, 0.375064, 0.359029, 0.34062, 0.32433, 0.313932, 0.308416", \
            "0.564598, 0.546617, 0.518796, 0.480469, 0.435512, 0.392069, 0.358449" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0365311, -0.0324758, -0.02876, -0.0260029, -0.0243813, -0.0234585, -0.0229958", \
            "-0.0422965, -0.037873, -0.0331533, -0.0288162, -0.0259724, -0.0243096, -0.0234227", \
            "-0.044546, -0.0416343, -0.037253, -0.0322733, -0.0283195, -0.0256376, -0.0241512", \
            "-0.0364265, -0.0371376, -0.0363684, -0.0336572, -0.0300802, -0.0269614, -0.0249986", \
            "-0.00615363, -0.0120766, -0.0184935, -0.0233137, -0.0252184, -0.0250186, -0.0241086", \
            "0.0700665, 0.05712, 0.0399833, 0.0210528, 0.00420676, -0.0076255, -0.0146278", \
            "0.240923, 0.219113, 0.187077, 0.14612, 0.10136, 0.0599767, 0.0279115" \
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
            "0.336395, 0.340419, 0.343978, 0.346818, 0.348909, 0.350957, 0.356071", \
            "0.330097, 0.334885, 0.339535, 0.343924, 0.347465, 0.349686, 0.351717", \
            "0.326796, 0.330626, 0.335069, 0.340212, 0.344979, 0.347906, 0.349657", \
            "0.334905, 0.335689, 0.336517, 0.339443, 0.343288, 0.347421, 0.349375", \
            "0.36796, 0.364046, 0.357859, 0.352629, 0.35034, 0.350359, 0.351461", \
            "0.450921, 0.441495, 0.425437, 0.405971, 0.387145, 0.37305, 0.36465", \
            "0.633241, 0.617868, 0.590557, 0.551319, 0.503776, 0.456563, 0.418158" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0304271, -0.0281467, -0.0261205, -0.0245786, -0.0236514, -0.023159, -0.0229125", \
            "-0.0348299, -0.0319446, -0.0289084, -0.0264021, -0.0246899, -0.0236732, -0.023173", \
            "-0.0382397, -0.0357084, -0.0323765, -0.0289546, -0.0263952, -0.0246669, -0.0236834", \
            "-0.0349179, -0.0343148, -0.0327837, -0.030356, -0.027661, -0.0255785, -0.0242658", \
            "-0.0116542, -0.0154361, -0.0193112, -0.0221308, -0.0233198, -0.0233947, -0.0230059", \
            "0.0604666, 0.048712, 0.0336571, 0.017728, 0.00376805, -0.00655228, -0.0134474", \
            "0.233117, 0.211496, 0.179738, 0.139749, 0.0975069, 0.0591927, 0.0290293" \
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
            "0.396036, 0.39991, 0.401729, 0.404217, 0.406457, 0.40887, 0.414303", \
            "0.391805, 0.395751, 0.398847, 0.401909, 0.404871, 0.407511, 0.408856", \
            "0.390386, 0.394064, 0.396595, 0.399816, 0.403096, 0.406857, 0.408772", \
            "0.399428, 0.400998, 0.400482, 0.401542, 0.403794, 0.406608, 0.408667", \
            "0.432882, 0.430495, 0.423817, 0.417279, 0.413004, 0.411687, 0.411706", \
            "0.517359, 0.509536, 0.493232, 0.472982, 0.452579, 0.436301, 0.426254", \
            "0.705216, 0.691054, 0.663006, 0.622317, 0.572582, 0.522772, 0.482027" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0302429, -0.0279973, -0.0260232, -0.0245132, -0.0236244, -0.0232214, -0.0231213", \
            "-0.0346253, -0.0316938, -0.0287868, -0.0263244, -0.0246332, -0.0236479, -0.0230977", \
            "-0.0386086, -0.0359629, -0.0325076, -0.0292207, -0.0263934, -0.0246626, -0.0236935", \
            "-0.0374207, -0.0362695, -0.0341219, -0.031137, -0.0280887, -0.0258448, -0.0244535", \
            "-0.0186585, -0.0210537, -0.0232876, -0.0245797, -0.0245655, -0.023922, -0.0232737", \
            "0.0486274, 0.0387409, 0.0261039, 0.0128819, 0.00132528, -0.00738754, -0.0133666", \
            "0.224649, 0.203764, 0.173276, 0.135337, 0.0955313, 0.0597233, 0.0311686" \
          );
        }
      }
    }
  }
}
