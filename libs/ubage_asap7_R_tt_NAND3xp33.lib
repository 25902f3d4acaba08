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
            "7.65717, 9.98487, 14.486, 23.3178, 40.8511, 75.8356, 145.758", \
            "9.11897, 11.4655, 16.0041, 24.8832, 42.4515, 77.4578, 147.392", \
            "12.1656, 14.5305, 19.0916, 28.0161, 45.633, 80.6743, 150.63", \
            "16.7316, 20.121, 25.3861, 34.3489, 52.0225, 87.1068, 157.096", \
            "23.0866, 28.0285, 35.6638, 46.9446, 64.8645, 100.017, 170.038", \
            "31.7308, 38.8969, 50.0637, 66.4945, 89.9336, 125.892, 196.014", \
            "43.5022, 53.6512, 69.7336, 93.754, 128.005, 175.856, 247.954" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.58847, 14.3608, 23.9079, 43.0083, 81.209, 157.612, 310.422", \
            "9.77895, 14.3885, 23.9135, 43.0085, 81.209, 157.613, 310.421", \
            "11.4695, 15.6207, 24.4876, 43.0766, 81.2164, 157.617, 310.423", \
            "16.4143, 19.8799, 27.7454, 45.0096, 81.698, 157.611, 310.421", \
            "24.2367, 29.1748, 37.0161, 52.3187, 86.254, 158.976, 310.444", \
            "36.0785, 43.2167, 54.3514, 71.3276, 101.664, 168.937, 313.654", \
            "53.8871, 64.2475, 80.3988, 104.384, 139.636, 200.43, 334.334" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.74819, 12.9917, 19.327, 31.8453, 56.7663, 106.536, 206.034", \
            "10.907, 14.1844, 20.5714, 33.1396, 58.0974, 107.889, 207.399", \
            "13.4905, 16.7524, 23.1682, 35.7883, 60.7953, 110.623, 210.154", \
            "17.7344, 21.8646, 28.566, 41.1986, 66.2513, 116.115, 215.679", \
            "23.381, 29.0984, 38.2085, 52.2547, 77.2961, 127.181, 226.757", \
            "30.6728, 38.6013, 51.3034, 70.6873, 99.6456, 149.509, 249.055", \
            "39.8718, 50.7431, 68.3013, 95.3541, 135.505, 194.35, 293.931" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4746, 20.9827, 34.0006, 60.0432, 112.133, 216.316, 424.684", \
            "14.5203, 20.9678, 34.0034, 60.0445, 112.133, 216.316, 424.684", \
            "16.0167, 21.9221, 34.3213, 60.0428, 112.136, 216.317, 424.684", \
            "20.3579, 25.6801, 37.0787, 61.3641, 112.245, 216.333, 424.692", \
            "27.2112, 34.104, 45.2017, 67.6189, 115.611, 216.744, 424.71", \
            "37.8226, 46.2475, 60.5139, 84.1765, 128.852, 224.17, 425.857", \
            "55.1907, 66.1424, 84.2398, 113.625, 161.987, 251.343, 441.278" \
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
            "8.51863, 10.7848, 15.2356, 24.042, 41.5756, 76.5864, 146.573", \
            "10.0163, 12.3051, 16.7825, 25.6182, 43.1722, 78.1959, 148.19", \
            "13.1201, 15.4189, 19.924, 28.7921, 46.3727, 81.4188, 151.426", \
            "18.3144, 21.3577, 26.2816, 35.187, 52.8091, 87.8755, 157.9", \
            "25.6184, 30.0378, 37.1267, 47.9342, 65.715, 100.83, 170.868", \
            "35.6581, 42.0749, 52.4318, 68.1257, 91.0006, 126.783, 196.888", \
            "49.4789, 58.5733, 73.4861, 96.4041, 129.758, 176.985, 248.888" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0077, 15.7935, 25.37, 44.5346, 82.8588, 159.491, 312.728", \
            "11.1916, 15.8462, 25.3772, 44.5378, 82.86, 159.491, 312.729", \
            "12.7019, 16.9875, 25.9667, 44.6401, 82.8637, 159.495, 312.73", \
            "17.2636, 21.0025, 29.1114, 46.5503, 83.362, 159.511, 312.737", \
            "25.46, 30.242, 38.0816, 53.7243, 87.9445, 160.904, 312.751", \
            "37.7929, 44.6305, 55.5222, 72.3651, 103.152, 170.791, 315.996", \
            "56.1741, 66.1308, 81.8904, 105.605, 140.81, 202.117, 336.642" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.7185, 13.8959, 20.1758, 32.6557, 57.5539, 107.311, 206.802", \
            "11.8762, 15.0805, 21.3936, 33.9014, 58.8198, 108.589, 208.087", \
            "14.0794, 17.2948, 23.6354, 36.182, 61.1317, 110.922, 210.432", \
            "17.628, 21.4234, 28.114, 40.6978, 65.6914, 115.516, 215.048", \
            "22.7974, 27.737, 35.9244, 49.7534, 74.8312, 124.71, 224.274", \
            "29.2722, 36.2827, 47.4677, 64.868, 92.9536, 143.132, 242.751", \
            "36.9745, 46.8482, 62.6273, 86.6919, 122.759, 179.455, 279.779" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4833, 20.9862, 34.0009, 60.0429, 112.133, 216.316, 424.684", \
            "14.5231, 20.9985, 34.0031, 60.0451, 112.134, 216.316, 424.684", \
            "15.4309, 21.6467, 34.3066, 60.0621, 112.138, 216.318, 424.683", \
            "18.3626, 24.0556, 36.112, 61.105, 112.337, 216.33, 424.689", \
            "24.1819, 30.5685, 42.0028, 65.401, 114.761, 216.875, 424.712", \
            "34.5567, 41.8174, 54.8229, 78.2761, 124.301, 222.14, 425.938", \
            "52.6422, 61.5177, 76.9346, 103.535, 150.751, 242.213, 437.022" \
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
            "9.2436, 11.5447, 16.0382, 24.888, 42.4577, 77.4949, 147.499", \
            "10.7753, 13.0927, 17.6012, 26.4659, 44.0458, 79.0899, 149.099", \
            "13.9204, 16.2494, 20.7812, 29.6649, 47.2587, 82.3137, 152.329", \
            "19.5959, 22.4431, 27.1905, 36.106, 53.7221, 88.7848, 158.813", \
            "27.708, 31.8027, 38.5168, 48.9689, 66.691, 101.786, 171.792", \
            "38.9659, 44.8895, 54.6538, 69.7635, 92.1524, 127.79, 197.85", \
            "54.6006, 62.9755, 77.0037, 99.0165, 131.585, 178.22, 249.917" \
          );
        }
        rise_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.5322, 17.285, 26.8209, 45.9487, 84.2599, 160.899, 314.158", \
            "12.6814, 17.3288, 26.8289, 45.9516, 84.2608, 160.899, 314.158", \
            "14.0418, 18.3808, 27.3962, 46.0683, 84.2598, 160.901, 314.159", \
            "18.2904, 22.1699, 30.4037, 47.9284, 84.7915, 160.903, 314.16", \
            "26.7292, 31.343, 39.0988, 54.9385, 89.2844, 162.284, 314.198", \
            "39.4887, 46.0438, 56.6644, 73.2971, 104.358, 172.182, 317.415", \
            "58.4675, 68.0072, 83.342, 106.732, 141.703, 203.311, 337.98" \
          );
        }
        cell_fall (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.1757, 14.3532, 20.6315, 33.1102, 58.0077, 107.764, 207.256", \
            "12.2568, 15.4589, 21.7714, 34.2803, 59.1974, 108.966, 208.464", \
            "14.1464, 17.3573, 23.6945, 36.2427, 61.1973, 110.986, 210.496", \
            "17.0363, 20.5997, 27.2011, 39.7725, 64.7686, 114.592, 214.122", \
            "21.353, 25.5805, 33.0718, 46.5566, 71.6757, 121.543, 221.11", \
            "26.9047, 32.6824, 42.1493, 57.849, 85.153, 135.414, 235.02", \
            "32.707, 41.1669, 54.5358, 75.0298, 107.399, 162.409, 262.918" \
          );
        }
        fall_transition (delay_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.4832, 20.9858, 34.0016, 60.0433, 112.133, 216.316, 424.684", \
            "14.501, 20.9905, 34.0076, 60.047, 112.134, 216.316, 424.683", \
            "15.0182, 21.3632, 34.1765, 60.0589, 112.139, 216.318, 424.683", \
            "16.8499, 22.837, 35.314, 60.7707, 112.3, 216.318, 424.687", \
            "21.008, 27.2746, 39.2587, 63.5897, 114.051, 216.86, 424.703", \
            "29.6987, 36.3588, 48.885, 72.8693, 120.599, 220.729, 425.937", \
            "46.7523, 54.2675, 67.9175, 92.925, 140.276, 234.857, 434.207" \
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
            "0.274909, 0.280678, 0.286493, 0.290558, 0.292903, 0.294062, 0.294618", \
            "0.266145, 0.273183, 0.280223, 0.286425, 0.290842, 0.293481, 0.294819", \
            "0.257547, 0.26399, 0.272375, 0.280212, 0.286137, 0.290354, 0.293024", \
            "0.25396, 0.257472, 0.263853, 0.272679, 0.28071, 0.285969, 0.289633", \
            "0.26007, 0.259936, 0.261778, 0.266659, 0.274566, 0.281554, 0.285517", \
            "0.284275, 0.280228, 0.275756, 0.273008, 0.274035, 0.278875, 0.282672", \
            "0.343241, 0.334901, 0.323283, 0.309543, 0.297126, 0.289664, 0.287654" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0336783, -0.029858, -0.0267072, -0.0244885, -0.0231553, -0.0224303, -0.0220575", \
            "-0.0402777, -0.0354879, -0.0304439, -0.0268165, -0.0245109, -0.0231414, -0.0224015", \
            "-0.0466255, -0.0421227, -0.0363238, -0.0306732, -0.0265439, -0.0242901, -0.0230813", \
            "-0.0492215, -0.0466805, -0.0421, -0.0361374, -0.0303679, -0.026208, -0.0238831", \
            "-0.0435981, -0.0440157, -0.043096, -0.0397757, -0.0346672, -0.0294946, -0.0257343", \
            "-0.0220926, -0.0262545, -0.0307184, -0.0338213, -0.0338574, -0.0311239, -0.0275932", \
            "0.0322811, 0.0229755, 0.0108426, -0.00248287, -0.014143, -0.021303, -0.023705" \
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
            "0.322584, 0.325669, 0.328849, 0.331479, 0.333583, 0.335303, 0.336757", \
            "0.316463, 0.320262, 0.324003, 0.328212, 0.331815, 0.334311, 0.336176", \
            "0.309556, 0.313669, 0.318805, 0.323511, 0.327645, 0.331561, 0.334659", \
            "0.306715, 0.309134, 0.313466, 0.319195, 0.324436, 0.328066, 0.331323", \
            "0.31276, 0.312761, 0.313985, 0.31689, 0.321816, 0.326207, 0.328717", \
            "0.336736, 0.33337, 0.329325, 0.326167, 0.3253, 0.32718, 0.328469", \
            "0.396211, 0.388868, 0.378081, 0.364718, 0.351733, 0.342221, 0.33713" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.027985, -0.0258606, -0.0243543, -0.0233446, -0.0227689, -0.0224958, -0.0223968", \
            "-0.0317871, -0.0291688, -0.0264055, -0.0244679, -0.0232541, -0.0225647, -0.0222064", \
            "-0.0362033, -0.0334194, -0.0299992, -0.0267386, -0.0244908, -0.0231573, -0.0224685", \
            "-0.0394456, -0.0373241, -0.0341407, -0.0303648, -0.0268575, -0.0242275, -0.0228461", \
            "-0.0384958, -0.0377154, -0.0360623, -0.0332514, -0.0297442, -0.0263731, -0.0242035", \
            "-0.0252853, -0.0271774, -0.0289374, -0.0297876, -0.0291106, -0.0271798, -0.0249984", \
            "0.0213408, 0.0137458, 0.0044199, -0.00514475, -0.0131779, -0.018385, -0.0207301" \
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
            "0.371091, 0.37366, 0.376612, 0.379531, 0.382351, 0.385039, 0.387601", \
            "0.366934, 0.369803, 0.372703, 0.376482, 0.380231, 0.383392, 0.386249", \
            "0.362368, 0.365574, 0.369461, 0.373033, 0.376649, 0.380731, 0.384491", \
            "0.361072, 0.363147, 0.366633, 0.370954, 0.375032, 0.378137, 0.381473", \
            "0.367969, 0.368193, 0.369214, 0.371282, 0.374807, 0.378035, 0.380002", \
            "0.392469, 0.38958, 0.385969, 0.382805, 0.381069, 0.381471, 0.381398", \
            "0.453461, 0.446582, 0.436289, 0.423238, 0.41006, 0.399479, 0.392694" \
          );
        }
        fall_power (power_template_7x7_0) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "-0.0279641, -0.0255185, -0.024474, -0.0242272, -0.0245156, -0.0252675, -0.0262855", \
            "-0.0315796, -0.0289768, -0.026306, -0.0245422, -0.0234036, -0.0225957, -0.0221314", \
            "-0.0359296, -0.0332192, -0.0298587, -0.0267914, -0.0241974, -0.0230917, -0.0225719", \
            "-0.0393956, -0.0372372, -0.0340411, -0.0302618, -0.0266795, -0.0244756, -0.0231438", \
            "-0.0396292, -0.0385577, -0.0366075, -0.0335224, -0.029767, -0.0264985, -0.0241858", \
            "-0.0297592, -0.0307453, -0.0314763, -0.0313552, -0.0299313, -0.0274253, -0.0252822", \
            "0.011251, 0.00536876, -0.00187819, -0.00928877, -0.015435, -0.0192753, -0.0209473" \
          );
        }
      }
    }
  }
}
