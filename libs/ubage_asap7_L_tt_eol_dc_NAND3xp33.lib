library (ubage_asap7_L_tt_eol_dc) {
  comment : "written by ubage build: end-of-life tt_eol_dc view of ASAP7 L cells, characterised in ngspice on aged copies of the kit's extracted netlists with the decks, grids and thresholds of the fresh view. Aging method: method 3, BTI of DC stress at full gate drive with no recovery plus the one-shot HCI shift. Age 10 years under the workload of aging/workload.toml (first input at 1 GHz, each further input at half the one before, 40 ps edges, 0.7 V, 25 C) with the coefficient set of aging/coefficients.toml scaled by aging/calibration.toml. The coefficient set and the workload are assumed, not measured.";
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
    cell_leakage_power : 109.023;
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
      value : 44.6179;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 63.06;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 64.3922;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 147.536;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 65.4198;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 151.047;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 156.115;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 180;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 109.023;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.519046;
      rise_capacitance : 0.519046;
      fall_capacitance : 0.518269;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.474543;
      rise_capacitance : 0.474543;
      fall_capacitance : 0.464846;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.487489;
      rise_capacitance : 0.487489;
      fall_capacitance : 0.476783;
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
            "7.0027, 9.13421, 13.2414, 21.2757, 37.2191, 68.9851, 132.467", \
            "8.3869, 10.5163, 14.6567, 22.7388, 38.6983, 70.5069, 134.015", \
            "11.1597, 13.4333, 17.5635, 25.6815, 41.6932, 73.5166, 137.047", \
            "15.1567, 18.3604, 23.4509, 31.6774, 47.7168, 79.5695, 143.118", \
            "20.9536, 25.3889, 32.4804, 43.2739, 59.903, 91.7886, 155.318", \
            "29.6013, 35.6552, 45.453, 60.5341, 82.8497, 116.354, 179.935", \
            "42.881, 51.1461, 64.539, 85.3367, 116.537, 161.96, 229.241" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.80515, 13.1872, 21.9526, 39.4756, 74.5433, 144.664, 284.893", \
            "9.16774, 13.3286, 21.9502, 39.4809, 74.5179, 144.635, 284.932", \
            "11.0781, 14.8171, 22.8191, 39.7023, 74.5398, 144.653, 284.906", \
            "15.8049, 19.3132, 26.4657, 42.103, 75.3629, 144.68, 284.936", \
            "22.7935, 27.7922, 35.8601, 49.9218, 80.7823, 146.901, 284.944", \
            "33.7084, 40.4886, 51.3749, 68.4207, 97.0175, 158.297, 290.02", \
            "51.2748, 60.4522, 75.2461, 98.3522, 133.533, 191.226, 313.353" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.09361, 10.7808, 16.0223, 26.3738, 46.9667, 88.0797, 170.274", \
            "9.10187, 11.8032, 17.082, 27.4656, 48.0851, 89.2269, 171.426", \
            "11.185, 14.0351, 19.3115, 29.7278, 50.3779, 91.5292, 173.743", \
            "13.7916, 17.6193, 23.8916, 34.3783, 55.034, 96.2026, 178.409", \
            "16.8358, 21.9361, 30.2848, 43.3982, 64.5325, 105.67, 187.858", \
            "19.9615, 26.7107, 37.8442, 55.4572, 82.3937, 124.859, 206.93", \
            "22.1893, 31.1568, 45.9373, 69.426, 105.699, 160.354, 245.503" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.6974, 18.3223, 29.5633, 52.0453, 97.0236, 186.976, 366.872", \
            "13.0943, 18.4595, 29.5503, 52.0456, 97.0238, 186.948, 366.893", \
            "15.1072, 20.0559, 30.4847, 52.2269, 97.0217, 186.952, 366.844", \
            "20.013, 24.5071, 34.1869, 54.6549, 97.7364, 186.967, 366.894", \
            "25.6405, 32.0727, 43.2309, 62.5024, 103.089, 188.833, 366.867", \
            "36.0785, 43.7522, 56.9676, 79.7544, 119.149, 200.104, 371.066", \
            "53.9841, 63.7498, 79.9068, 107.002, 152.676, 232.472, 394.13" \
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
            "7.84564, 9.90861, 13.9594, 21.9629, 37.8917, 69.6912, 133.245", \
            "9.25132, 11.3323, 15.4086, 23.4382, 39.3814, 71.1947, 134.767", \
            "12.1822, 14.2873, 18.3714, 26.4275, 42.3889, 74.2174, 137.795", \
            "16.7556, 19.6378, 24.3876, 32.4845, 48.4699, 80.295, 143.881", \
            "23.4045, 27.3858, 33.9791, 44.3164, 60.7256, 92.5742, 156.119", \
            "33.3524, 38.7564, 47.8402, 62.2265, 83.9748, 117.221, 180.784", \
            "48.8801, 56.1503, 68.4285, 88.144, 118.42, 163.184, 230.159" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.3158, 14.7068, 23.4944, 41.1001, 76.2685, 146.602, 287.34", \
            "10.6482, 14.8703, 23.5051, 41.1014, 76.284, 146.647, 287.343", \
            "12.3905, 16.2722, 24.4082, 41.3698, 76.2926, 146.638, 287.259", \
            "17.0125, 20.5473, 27.9066, 43.7385, 77.1782, 146.616, 287.313", \
            "24.4072, 29.1842, 36.9932, 51.4446, 82.5379, 148.96, 287.353", \
            "35.792, 42.2756, 52.8897, 69.6606, 98.5674, 160.273, 292.491", \
            "53.8537, 62.7662, 77.0189, 99.6728, 134.854, 192.961, 315.694" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.92999, 11.5695, 16.7682, 27.0761, 47.6532, 88.7648, 170.943", \
            "9.77884, 12.4339, 17.6572, 27.9992, 48.5775, 89.698, 171.9", \
            "11.2911, 14.1265, 19.3695, 29.7407, 50.3561, 91.4816, 173.677", \
            "13.2885, 16.7084, 22.6874, 33.25, 53.8948, 95.0473, 177.26", \
            "15.6026, 20.0899, 27.5126, 39.7905, 61.0464, 102.231, 184.428", \
            "17.5135, 23.5368, 33.4291, 49.1066, 74.1141, 116.701, 198.915", \
            "17.8973, 25.9123, 39.144, 60.0519, 92.3233, 142.855, 228.042" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7213, 18.3313, 29.5622, 52.0443, 97.0151, 186.977, 366.86", \
            "13.0152, 18.4608, 29.5836, 52.0361, 97.0222, 186.953, 366.829", \
            "14.33, 19.5501, 30.3136, 52.3062, 97.0053, 186.95, 366.885", \
            "18.0764, 22.8481, 32.8809, 54.0029, 97.7614, 186.981, 366.874", \
            "23.8323, 29.529, 40.1784, 59.7859, 101.498, 188.58, 366.864", \
            "34.7743, 41.1071, 52.7086, 73.9916, 113.6, 196.609, 370.286", \
            "53.0862, 61.1538, 74.7933, 98.7802, 141.646, 221.4, 386.766" \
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
            "8.55357, 10.6438, 14.7201, 22.7582, 38.7054, 70.5248, 134.091", \
            "9.99222, 12.0959, 16.1915, 24.2359, 40.1954, 72.0159, 135.597", \
            "12.9857, 15.09, 19.1966, 27.2588, 43.22, 75.0456, 138.621", \
            "18.0625, 20.7589, 25.2909, 33.3622, 49.3386, 81.1503, 144.719", \
            "25.4481, 29.1455, 35.3989, 45.384, 61.6447, 93.4654, 156.983", \
            "36.538, 41.5203, 50.0759, 63.9063, 85.1682, 118.181, 181.692", \
            "54.0933, 60.6979, 72.1107, 90.9079, 120.364, 164.47, 231.159" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.9206, 16.2963, 25.0467, 42.6087, 77.7805, 148.146, 288.857", \
            "12.2193, 16.4519, 25.0543, 42.6098, 77.777, 148.144, 288.836", \
            "13.8303, 17.7613, 25.9256, 42.8765, 77.7579, 148.154, 288.801", \
            "18.2786, 21.8467, 29.3098, 45.2188, 78.6945, 148.144, 288.774", \
            "26.0749, 30.6258, 38.2013, 52.7522, 84.0003, 150.485, 288.845", \
            "37.9595, 44.0813, 54.3746, 70.8399, 99.9044, 161.726, 294.034", \
            "56.6506, 65.0997, 78.8342, 101.081, 135.86, 194.126, 317.158" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.30419, 11.9409, 17.1342, 27.4506, 48.0226, 89.1329, 171.32", \
            "10.0216, 12.6755, 17.8992, 28.2351, 48.8114, 89.9466, 172.158", \
            "11.1179, 13.8917, 19.1352, 29.5017, 50.1334, 91.2792, 173.483", \
            "12.4149, 15.5201, 21.2284, 31.7799, 52.425, 93.6108, 175.805", \
            "13.7881, 17.589, 24.1674, 35.7904, 56.9854, 98.1476, 180.375", \
            "14.0916, 19.2399, 27.6809, 41.4618, 64.9892, 107.418, 189.591", \
            "11.5681, 18.5289, 29.9492, 47.8729, 76.1595, 123.532, 208.331" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.7187, 18.334, 29.5582, 52.0429, 97.0121, 186.967, 366.842", \
            "12.8614, 18.3831, 29.5768, 52.0445, 97.0051, 186.979, 366.892", \
            "13.6673, 19.057, 30.0319, 52.2236, 97.0264, 186.957, 366.859", \
            "16.1273, 21.2407, 31.6556, 53.3471, 97.5544, 186.994, 366.865", \
            "20.9105, 26.2616, 36.795, 57.2388, 100.138, 188.254, 366.971", \
            "31.1266, 36.6977, 47.3498, 68.0381, 108.742, 193.865, 369.636", \
            "49.8829, 56.3846, 68.0034, 89.4779, 130.83, 211.915, 381.366" \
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
            "0.275651, 0.282581, 0.289327, 0.294479, 0.297246, 0.299286, 0.297732", \
            "0.267177, 0.274409, 0.282551, 0.290602, 0.29589, 0.298351, 0.295944", \
            "0.261106, 0.266652, 0.27477, 0.283815, 0.291602, 0.296482, 0.296051", \
            "0.264906, 0.266322, 0.270322, 0.277738, 0.286148, 0.293097, 0.295261", \
            "0.28899, 0.285209, 0.281743, 0.281377, 0.28476, 0.290181, 0.294727", \
            "0.351836, 0.342538, 0.329985, 0.316209, 0.305548, 0.300699, 0.299518", \
            "0.491567, 0.476193, 0.452957, 0.421845, 0.386723, 0.355095, 0.332405" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.035455, -0.0315169, -0.0279617, -0.0256512, -0.0238087, -0.023044, -0.0225304", \
            "-0.0415263, -0.0370173, -0.0320633, -0.0282524, -0.0253524, -0.023764, -0.0230056", \
            "-0.0451367, -0.0417608, -0.036989, -0.0318047, -0.0278059, -0.0251376, -0.0236643", \
            "-0.0405645, -0.0403057, -0.0384182, -0.034642, -0.0303731, -0.0268753, -0.0247428", \
            "-0.0185036, -0.0227605, -0.0269166, -0.0291749, -0.0287575, -0.0268603, -0.0249031", \
            "0.0396692, 0.0292956, 0.0160141, 0.00204156, -0.00937776, -0.0162919, -0.0195911", \
            "0.172688, 0.154315, 0.128004, 0.0954393, 0.0611356, 0.03093, 0.00897869" \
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
            "0.333631, 0.33785, 0.341127, 0.34389, 0.346002, 0.34775, 0.348405", \
            "0.327004, 0.331783, 0.33661, 0.34098, 0.343632, 0.346807, 0.346511", \
            "0.322391, 0.326548, 0.331445, 0.336875, 0.341824, 0.345329, 0.346111", \
            "0.326962, 0.328512, 0.330397, 0.334445, 0.339262, 0.343354, 0.34604", \
            "0.351716, 0.34917, 0.344959, 0.34219, 0.342252, 0.344318, 0.346804", \
            "0.416608, 0.409086, 0.39628, 0.381398, 0.367984, 0.359021, 0.354657", \
            "0.561521, 0.548538, 0.525551, 0.493402, 0.455681, 0.419871, 0.392404" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0294802, -0.02733, -0.0254304, -0.0240164, -0.0231472, -0.0226908, -0.0226854", \
            "-0.0337396, -0.0309458, -0.0280688, -0.025713, -0.0240992, -0.0231874, -0.0226302", \
            "-0.037626, -0.0349889, -0.0316269, -0.0282525, -0.0257772, -0.0241092, -0.0231992", \
            "-0.0368246, -0.0356788, -0.0335265, -0.0305898, -0.0275773, -0.0253279, -0.0239526", \
            "-0.0213602, -0.0236015, -0.0255917, -0.0264427, -0.0258997, -0.0247367, -0.0235856", \
            "0.032021, 0.0230653, 0.0120709, 0.00100507, -0.00809707, -0.014201, -0.0178617", \
            "0.166913, 0.148664, 0.122747, 0.0914582, 0.0597064, 0.0320275, 0.0112281" \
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
            "0.391894, 0.395823, 0.397894, 0.400139, 0.402385, 0.404823, 0.406423", \
            "0.387447, 0.391607, 0.394658, 0.397752, 0.400772, 0.403474, 0.405165", \
            "0.385004, 0.388966, 0.391712, 0.395138, 0.39875, 0.401813, 0.40407", \
            "0.391029, 0.393282, 0.393592, 0.395546, 0.398376, 0.401844, 0.404287", \
            "0.417048, 0.415926, 0.411015, 0.406639, 0.404474, 0.404674, 0.406104", \
            "0.48489, 0.478903, 0.465648, 0.449597, 0.434131, 0.422762, 0.416293", \
            "0.637806, 0.626005, 0.602095, 0.568198, 0.527896, 0.488696, 0.45785" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.029311, -0.0271973, -0.0253698, -0.0239311, -0.0231877, -0.0226793, -0.0224497", \
            "-0.0335149, -0.0306857, -0.0279482, -0.0256344, -0.0240529, -0.0231426, -0.022685", \
            "-0.0376885, -0.0350215, -0.0316047, -0.0282106, -0.0257394, -0.024093, -0.0231898", \
            "-0.0382325, -0.0367362, -0.0342299, -0.0309551, -0.0277056, -0.0254498, -0.0240367", \
            "-0.0258451, -0.0271071, -0.0279655, -0.027794, -0.0265204, -0.0249842, -0.0237065", \
            "0.0240879, 0.0167145, 0.00761036, -0.00157631, -0.00909777, -0.0142074, -0.0174837", \
            "0.163237, 0.145645, 0.120786, 0.090951, 0.0607522, 0.0344912, 0.0141801" \
          );
        }
      }
    }
  }
}
