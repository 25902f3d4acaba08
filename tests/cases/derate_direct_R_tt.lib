/* INVx1_ASAP7_75t_R alone, from the R tt candidate library of a CI build */
library (ubage_asap7_R_tt) {
  comment : "written by ubage build: fresh tt view of ASAP7 R cells, characterised in ngspice on the kit's extracted netlists, with index grids from the kit's own tables.";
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
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  power_lut_template (power_template_7x7_0) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (power_template_7x7_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  power_lut_template (power_template_7x7_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 37.1006;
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
      value : 35.4055;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 38.7957;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1006;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614726;
      rise_capacitance : 0.614726;
      fall_capacitance : 0.613779;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.75355, 9.77186, 15.6839, 27.3964, 50.7569, 97.4309, 190.745", \
            "8.27008, 11.2979, 17.2363, 28.9772, 52.3521, 99.0383, 192.373", \
            "11.2791, 14.4398, 20.3898, 32.1639, 55.5575, 102.269, 195.605", \
            "15.6593, 20.1643, 26.7777, 38.5729, 62.006, 108.722, 202.077", \
            "21.6637, 28.2935, 37.8494, 51.4472, 74.943, 121.705, 215.051", \
            "29.6392, 39.3357, 53.4221, 73.1707, 100.783, 147.666, 241.099", \
            "40.1886, 53.9719, 74.4838, 103.598, 143.774, 199.446, 293.12" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.85901, 15.2468, 28.0233, 53.5818, 104.697, 206.887, 411.177", \
            "9.31871, 15.3816, 28.0265, 53.5771, 104.695, 206.935, 411.283", \
            "11.2874, 16.7706, 28.6493, 53.6143, 104.687, 206.899, 411.394", \
            "16.2237, 21.1083, 31.7981, 55.2599, 104.876, 206.919, 411.327", \
            "23.8393, 30.54, 40.7856, 61.9648, 108.493, 207.385, 411.381", \
            "35.2592, 44.9729, 59.0918, 80.1394, 122.261, 215.09, 412.47", \
            "52.2343, 66.4506, 87.0161, 116.161, 158.847, 243.04, 428.236" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.02538, 8.55326, 13.5129, 23.3504, 42.9874, 82.2355, 160.717", \
            "7.51387, 10.0621, 15.0468, 24.9072, 44.5503, 83.8021, 162.29", \
            "10.2489, 13.1363, 18.1435, 28.034, 47.6926, 86.9589, 165.446", \
            "14.0943, 18.2512, 24.3576, 34.3132, 54.004, 93.2687, 171.751", \
            "19.352, 25.3944, 34.1817, 46.7313, 66.6519, 105.949, 184.42", \
            "26.3229, 35.0706, 47.863, 65.9887, 91.4739, 131.334, 209.845", \
            "35.3073, 47.821, 66.3355, 92.7447, 129.59, 180.957, 260.691" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.8945, 11.8647, 21.8154, 41.7061, 81.4992, 161.114, 320.321", \
            "7.43755, 12.0864, 21.8182, 41.7196, 81.5207, 161.078, 320.324", \
            "9.42512, 13.5713, 22.6471, 41.8431, 81.5204, 161.134, 320.277", \
            "13.6391, 17.8868, 25.9705, 43.8382, 81.9496, 161.124, 320.305", \
            "20.2043, 25.8957, 34.7907, 50.8648, 86.2244, 162.205, 320.334", \
            "30.587, 38.4647, 50.348, 68.5115, 100.597, 171.091, 322.695", \
            "47.0266, 58.4055, 74.9239, 99.2326, 135.877, 200.302, 340.893" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.242403, 0.249222, 0.25463, 0.257816, 0.257198, 0.260091, 0.268649", \
            "0.234062, 0.241767, 0.248749, 0.25457, 0.255848, 0.25927, 0.258555", \
            "0.227879, 0.233877, 0.24186, 0.248823, 0.253713, 0.257684, 0.259285", \
            "0.228218, 0.230371, 0.235377, 0.242772, 0.249787, 0.255066, 0.255719", \
            "0.240399, 0.237749, 0.236882, 0.239184, 0.2447, 0.251101, 0.255872", \
            "0.275537, 0.266981, 0.257786, 0.250457, 0.247667, 0.249655, 0.25323", \
            "0.357523, 0.341433, 0.320856, 0.298306, 0.278109, 0.264956, 0.259944" \
          );
        }
        fall_power (power_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0474182, -0.0416518, -0.0376653, -0.035136, -0.0337574, -0.0329738, -0.0326993", \
            "-0.0555035, -0.0482171, -0.0418111, -0.0376759, -0.0350869, -0.0336965, -0.0330176", \
            "-0.0628654, -0.0559249, -0.0482562, -0.0416833, -0.0375485, -0.0349479, -0.0336373", \
            "-0.0650154, -0.0612492, -0.0548215, -0.0474296, -0.0413177, -0.0372328, -0.0349245", \
            "-0.0561462, -0.0574141, -0.0561273, -0.0515564, -0.0454484, -0.040181, -0.036665", \
            "-0.0253704, -0.0334441, -0.040774, -0.0448571, -0.0444752, -0.0412689, -0.0379319", \
            "0.0511758, 0.0335054, 0.0130421, -0.00672032, -0.0218287, -0.0300599, -0.0328486" \
          );
        }
      }
    }
  }
}
