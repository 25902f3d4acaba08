library (ubage_asap7_R_tt) {
  comment : "written by ubage build: fresh tt view of ASAP7 R cells, characterised in ngspice on the kit's extracted netlists, with index grids from the kit's own tables";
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
    cell_leakage_power : 32.2966;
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
      value : 17.8261;
      when : "!A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.8292;
      when : "A & !B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19.419;
      when : "!A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 30.8907;
      when : "A & B & !C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19.6207;
      when : "!A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.9943;
      when : "A & !B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.833;
      when : "!A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 78.9599;
      when : "A & B & C";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.2966;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.508031;
      rise_capacitance : 0.508031;
      fall_capacitance : 0.5072;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.463181;
      rise_capacitance : 0.463181;
      fall_capacitance : 0.450294;
      max_transition : 320;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.476571;
      rise_capacitance : 0.476571;
      fall_capacitance : 0.46215;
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
            "7.65662, 9.98343, 14.4827, 23.3139, 40.8497, 75.8248, 145.765", \
            "9.11896, 11.4633, 16.006, 24.8781, 42.4423, 77.4537, 147.382", \
            "12.1655, 14.5318, 19.0917, 28.0193, 45.6275, 80.6601, 150.62", \
            "16.7316, 20.1209, 25.3859, 34.3467, 52.0186, 87.0983, 157.053", \
            "23.0863, 28.0257, 35.66, 46.9456, 64.8582, 100.019, 170.038", \
            "31.7306, 38.8872, 50.0634, 66.4851, 89.9295, 125.906, 196.019", \
            "43.5013, 53.6331, 69.7196, 93.7454, 127.986, 175.853, 247.975" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.58719, 14.36, 23.9106, 43.0218, 81.2232, 157.653, 310.426", \
            "9.77664, 14.388, 23.9097, 43.0074, 81.2289, 157.652, 310.478", \
            "11.4694, 15.6192, 24.4958, 43.0858, 81.2309, 157.654, 310.526", \
            "16.4092, 19.9089, 27.7453, 45.0334, 81.7171, 157.614, 310.51", \
            "24.2411, 29.2283, 37.0853, 52.3354, 86.2884, 159.025, 310.478", \
            "36.0773, 43.3177, 54.4794, 71.4065, 101.76, 168.945, 313.606", \
            "53.8976, 64.3805, 80.5253, 104.601, 139.939, 200.59, 334.302" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.74787, 12.99, 19.3261, 31.8382, 56.7648, 106.536, 206.048", \
            "10.907, 14.1852, 20.5716, 33.139, 58.082, 107.884, 207.401", \
            "13.4904, 16.7546, 23.1686, 35.7891, 60.7902, 110.595, 210.143", \
            "17.734, 21.8636, 28.5689, 41.1988, 66.2475, 116.101, 215.636", \
            "23.3818, 29.0938, 38.203, 52.2566, 77.2946, 127.179, 226.727", \
            "30.673, 38.5871, 51.2963, 70.6713, 99.6437, 149.508, 249.055", \
            "39.8736, 50.7174, 68.2748, 95.323, 135.493, 194.346, 293.917" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4741, 20.9883, 34.0098, 60.0494, 112.153, 216.359, 424.707", \
            "14.522, 20.9716, 34.0067, 60.0565, 112.136, 216.338, 424.745", \
            "16.0167, 21.9336, 34.3344, 60.0472, 112.152, 216.358, 424.761", \
            "20.3597, 25.6966, 37.0913, 61.391, 112.252, 216.358, 424.741", \
            "27.211, 34.1397, 45.2406, 67.6512, 115.641, 216.763, 424.74", \
            "37.8252, 46.3206, 60.5646, 84.2722, 128.893, 224.207, 425.881", \
            "55.1928, 66.3538, 84.3179, 113.862, 162.166, 251.489, 441.42" \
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
            "8.51901, 10.7838, 15.2299, 24.0381, 41.5761, 76.583, 146.584", \
            "10.0163, 12.3038, 16.7823, 25.6157, 43.1584, 78.1962, 148.194", \
            "13.12, 15.4187, 19.9241, 28.7925, 46.371, 81.4127, 151.426", \
            "18.3149, 21.3545, 26.2829, 35.1843, 52.8025, 87.8686, 157.869", \
            "25.619, 30.0347, 37.1243, 47.9345, 65.7183, 100.836, 170.854", \
            "35.6583, 42.0737, 52.4211, 68.1161, 90.9924, 126.789, 196.897", \
            "49.478, 58.5519, 73.461, 96.3793, 129.75, 176.976, 248.919" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0093, 15.8001, 25.3818, 44.5508, 82.8766, 159.522, 312.797", \
            "11.1903, 15.86, 25.3801, 44.5377, 82.8879, 159.504, 312.801", \
            "12.7019, 16.9998, 25.9831, 44.6567, 82.8689, 159.544, 312.823", \
            "17.2619, 21.0269, 29.1225, 46.5815, 83.4092, 159.542, 312.833", \
            "25.4621, 30.2924, 38.1231, 53.7823, 87.9781, 160.952, 312.739", \
            "37.7848, 44.7165, 55.6484, 72.4395, 103.211, 170.836, 315.946", \
            "56.1698, 66.1985, 82.0296, 105.71, 141.01, 202.316, 336.625" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7175, 13.8989, 20.1717, 32.6543, 57.5575, 107.314, 206.815", \
            "11.8769, 15.0827, 21.3975, 33.9071, 58.8155, 108.598, 208.092", \
            "14.0796, 17.2979, 23.6336, 36.1796, 61.1292, 110.905, 210.419", \
            "17.6281, 21.4253, 28.1139, 40.6965, 65.6921, 115.501, 215.024", \
            "22.7973, 27.7329, 35.9248, 49.7547, 74.831, 124.705, 224.263", \
            "29.2722, 36.2744, 47.4577, 64.8636, 92.9551, 143.137, 242.752", \
            "36.9742, 46.8319, 62.6086, 86.6658, 122.753, 179.463, 279.78" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4817, 20.9913, 34.0117, 60.0486, 112.158, 216.351, 424.758", \
            "14.5227, 21.0032, 34.0119, 60.0581, 112.154, 216.357, 424.749", \
            "15.4309, 21.6581, 34.3147, 60.0603, 112.145, 216.345, 424.714", \
            "18.3649, 24.0657, 36.1208, 61.1124, 112.341, 216.361, 424.725", \
            "24.1818, 30.6075, 42.0379, 65.444, 114.791, 216.932, 424.718", \
            "34.5561, 41.8734, 54.9083, 78.3566, 124.343, 222.162, 426.008", \
            "52.6385, 61.6689, 77.1424, 103.693, 150.915, 242.44, 437.117" \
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
            "9.24399, 11.5423, 16.034, 24.8821, 42.4579, 77.4929, 147.507", \
            "10.7754, 13.0903, 17.5984, 26.4624, 44.0311, 79.0904, 149.093", \
            "13.9204, 16.2486, 20.7798, 29.6643, 47.2566, 82.2869, 152.329", \
            "19.5964, 22.4427, 27.19, 36.1078, 53.7213, 88.782, 158.766", \
            "27.7083, 31.7957, 38.5095, 48.967, 66.6926, 101.783, 171.786", \
            "38.9654, 44.8762, 54.6391, 69.7628, 92.1473, 127.79, 197.864", \
            "54.603, 62.9695, 76.991, 98.9995, 131.576, 178.205, 249.951" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5338, 17.2877, 26.8346, 45.9594, 84.2834, 160.91, 314.251", \
            "12.6822, 17.3409, 26.8366, 45.9642, 84.2617, 160.95, 314.256", \
            "14.0418, 18.4052, 27.4203, 46.0908, 84.2916, 160.899, 314.221", \
            "18.2891, 22.1995, 30.4246, 47.9507, 84.825, 160.957, 314.251", \
            "26.7288, 31.3929, 39.1275, 55.0242, 89.3377, 162.353, 314.218", \
            "39.4874, 46.1245, 56.7124, 73.3381, 104.462, 172.189, 317.429", \
            "58.4561, 68.1576, 83.4792, 106.882, 141.905, 203.52, 337.998" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.177, 14.3642, 20.6468, 33.1192, 58.0176, 107.783, 207.272", \
            "12.2566, 15.4606, 21.7714, 34.2876, 59.185, 108.959, 208.461", \
            "14.1464, 17.3557, 23.6949, 36.2294, 61.1744, 110.924, 210.484", \
            "17.0373, 20.6041, 27.2038, 39.778, 64.7693, 114.62, 214.065", \
            "21.3539, 25.5816, 33.0764, 46.5634, 71.68, 121.559, 221.158", \
            "26.9057, 32.6821, 42.1499, 57.8498, 85.1597, 135.414, 235.02", \
            "32.708, 41.1599, 54.5228, 75.0263, 107.399, 162.428, 262.938" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4842, 20.9852, 34.0134, 60.0593, 112.153, 216.327, 424.699", \
            "14.5007, 20.993, 34.0129, 60.0598, 112.159, 216.351, 424.711", \
            "15.0181, 21.3739, 34.1844, 60.0607, 112.159, 216.336, 424.766", \
            "16.8494, 22.8594, 35.3305, 60.7715, 112.308, 216.359, 424.761", \
            "21.0103, 27.2896, 39.2841, 63.6324, 114.034, 216.879, 424.74", \
            "29.6968, 36.3947, 48.9507, 72.9346, 120.663, 220.77, 426.032", \
            "46.7507, 54.3592, 68.0015, 93.0249, 140.444, 235.138, 434.248" \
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
            "0.274965, 0.281383, 0.286848, 0.290524, 0.29256, 0.293806, 0.300223", \
            "0.266575, 0.273615, 0.28159, 0.286809, 0.291498, 0.293492, 0.29516", \
            "0.257948, 0.264538, 0.273217, 0.281504, 0.288297, 0.289985, 0.293971", \
            "0.253946, 0.257651, 0.264376, 0.27371, 0.282174, 0.289134, 0.290326", \
            "0.260073, 0.259995, 0.261694, 0.267198, 0.275207, 0.28369, 0.2885", \
            "0.284278, 0.280181, 0.275814, 0.273095, 0.27434, 0.279698, 0.286397", \
            "0.343258, 0.334922, 0.323272, 0.309502, 0.297103, 0.290063, 0.289218" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0336292, -0.0298726, -0.0266407, -0.0243309, -0.022996, -0.0221535, -0.0221001", \
            "-0.040309, -0.0355557, -0.0307275, -0.0269225, -0.0243979, -0.0229669, -0.0222303", \
            "-0.0466804, -0.0421957, -0.0364998, -0.0309771, -0.0269607, -0.0243525, -0.0229374", \
            "-0.0492359, -0.0467078, -0.0422186, -0.036411, -0.0307734, -0.026747, -0.0243777", \
            "-0.0436138, -0.0440242, -0.0431388, -0.0399627, -0.0349157, -0.0299302, -0.0262361", \
            "-0.022115, -0.0262526, -0.030723, -0.0338594, -0.033996, -0.0313334, -0.0279293", \
            "0.0322513, 0.0229702, 0.0108451, -0.00246094, -0.0141345, -0.0213778, -0.0238495" \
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
            "0.325325, 0.32918, 0.33142, 0.333204, 0.335813, 0.338119, 0.338008", \
            "0.319128, 0.323776, 0.328043, 0.331742, 0.334566, 0.336535, 0.340901", \
            "0.312483, 0.317351, 0.322413, 0.327888, 0.332331, 0.335338, 0.336374", \
            "0.309574, 0.313106, 0.31714, 0.322824, 0.328441, 0.333422, 0.335612", \
            "0.316015, 0.316984, 0.317641, 0.320492, 0.325552, 0.330378, 0.334566", \
            "0.340457, 0.338231, 0.333629, 0.32985, 0.328815, 0.330726, 0.334478", \
            "0.400355, 0.394304, 0.383031, 0.369069, 0.355386, 0.3457, 0.341324" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0278869, -0.0259817, -0.0243391, -0.0232853, -0.0223469, -0.0219967, -0.0217968", \
            "-0.0318145, -0.0292868, -0.0266496, -0.0247116, -0.0231968, -0.0223929, -0.0219947", \
            "-0.0362332, -0.0334644, -0.0301253, -0.0269449, -0.0247244, -0.0232058, -0.0224014", \
            "-0.0394606, -0.0373463, -0.0341718, -0.0305189, -0.0270924, -0.0247377, -0.0233568", \
            "-0.0384943, -0.0377204, -0.0361278, -0.033326, -0.0298875, -0.0267347, -0.0245772", \
            "-0.0252902, -0.0271466, -0.0289273, -0.0297921, -0.0291891, -0.0273072, -0.0252905", \
            "0.0213221, 0.0137395, 0.00442437, -0.00511724, -0.0131893, -0.0184601, -0.0208688" \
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
            "0.376806, 0.380839, 0.382691, 0.384622, 0.38692, 0.389107, 0.396443", \
            "0.372614, 0.376806, 0.379584, 0.382615, 0.385404, 0.388032, 0.390295", \
            "0.368392, 0.373038, 0.376286, 0.379866, 0.383642, 0.386929, 0.388762", \
            "0.367293, 0.371253, 0.373638, 0.377448, 0.381564, 0.385613, 0.389187", \
            "0.374673, 0.377035, 0.376812, 0.377878, 0.380808, 0.384417, 0.388023", \
            "0.399825, 0.399391, 0.394736, 0.390178, 0.38746, 0.387512, 0.389406", \
            "0.461453, 0.457164, 0.446092, 0.431901, 0.417352, 0.405797, 0.399339" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0277408, -0.0258684, -0.0242558, -0.0230456, -0.0223648, -0.0219894, -0.0215119", \
            "-0.0315842, -0.028954, -0.0265308, -0.024517, -0.0231442, -0.0223752, -0.0220542", \
            "-0.0359493, -0.0332634, -0.0299556, -0.0268249, -0.0246586, -0.0232001, -0.022384", \
            "-0.0394075, -0.0372581, -0.0340985, -0.0304131, -0.0270075, -0.0246954, -0.0233345", \
            "-0.0396468, -0.0385801, -0.0366413, -0.0336156, -0.0300078, -0.0267204, -0.0245975", \
            "-0.0297869, -0.0307597, -0.031487, -0.0313793, -0.0299858, -0.027646, -0.0254417", \
            "0.0112086, 0.00535724, -0.00189776, -0.00929777, -0.0154273, -0.0192499, -0.0209546" \
          );
        }
      }
    }
  }
}
