/* Small library made for the mapping test: an inverter, a buffer, two NAND gates and a half adder with two outputs */
/* ABC's mapper crashes on a library without a buffer, so every library of the test has one */
library (mapping_two_outputs) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 80");
    index_2 ("1, 8");
  }
  cell (INVx1_SMALL) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("8, 20", "14, 26");
        }
        rise_transition (delay_template_2x2) {
          values ("9, 30", "20, 40");
        }
        cell_fall (delay_template_2x2) {
          values ("7, 16", "12, 22");
        }
        fall_transition (delay_template_2x2) {
          values ("8, 24", "16, 32");
        }
      }
    }
  }
  cell (BUFx2_SMALL) {
    area : 0.0583;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_2x2) {
          values ("14, 22", "20, 30");
        }
        rise_transition (delay_template_2x2) {
          values ("8, 18", "12, 24");
        }
        cell_fall (delay_template_2x2) {
          values ("13, 20", "18, 28");
        }
        fall_transition (delay_template_2x2) {
          values ("7, 16", "11, 22");
        }
      }
    }
  }
  cell (NAND2xp5_SMALL) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("11, 26", "18, 34");
        }
        rise_transition (delay_template_2x2) {
          values ("12, 38", "24, 50");
        }
        cell_fall (delay_template_2x2) {
          values ("10, 22", "16, 30");
        }
        fall_transition (delay_template_2x2) {
          values ("11, 32", "20, 44");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("11, 26", "18, 34");
        }
        rise_transition (delay_template_2x2) {
          values ("12, 38", "24, 50");
        }
        cell_fall (delay_template_2x2) {
          values ("10, 22", "16, 30");
        }
        fall_transition (delay_template_2x2) {
          values ("11, 32", "20, 44");
        }
      }
    }
  }
  cell (NAND3xp33_SMALL) {
    area : 0.0729;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (C) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B & C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("14, 34", "22, 44");
        }
        rise_transition (delay_template_2x2) {
          values ("15, 48", "28, 62");
        }
        cell_fall (delay_template_2x2) {
          values ("13, 30", "20, 40");
        }
        fall_transition (delay_template_2x2) {
          values ("14, 42", "26, 56");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("14, 34", "22, 44");
        }
        rise_transition (delay_template_2x2) {
          values ("15, 48", "28, 62");
        }
        cell_fall (delay_template_2x2) {
          values ("13, 30", "20, 40");
        }
        fall_transition (delay_template_2x2) {
          values ("14, 42", "26, 56");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("14, 34", "22, 44");
        }
        rise_transition (delay_template_2x2) {
          values ("15, 48", "28, 62");
        }
        cell_fall (delay_template_2x2) {
          values ("13, 30", "20, 40");
        }
        fall_transition (delay_template_2x2) {
          values ("14, 42", "26, 56");
        }
      }
    }
  }
  cell (HAxp5_SMALL) {
    area : 0.1458;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (CON) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("11, 26", "18, 34");
        }
        rise_transition (delay_template_2x2) {
          values ("12, 38", "24, 50");
        }
        cell_fall (delay_template_2x2) {
          values ("10, 22", "16, 30");
        }
        fall_transition (delay_template_2x2) {
          values ("11, 32", "20, 44");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          values ("11, 26", "18, 34");
        }
        rise_transition (delay_template_2x2) {
          values ("12, 38", "24, 50");
        }
        cell_fall (delay_template_2x2) {
          values ("10, 22", "16, 30");
        }
        fall_transition (delay_template_2x2) {
          values ("11, 32", "20, 44");
        }
      }
    }
    pin (SN) {
      direction : output;
      function : "!(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_template_2x2) {
          values ("11, 26", "18, 34");
        }
        rise_transition (delay_template_2x2) {
          values ("12, 38", "24, 50");
        }
        cell_fall (delay_template_2x2) {
          values ("10, 22", "16, 30");
        }
        fall_transition (delay_template_2x2) {
          values ("11, 32", "20, 44");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_template_2x2) {
          values ("11, 26", "18, 34");
        }
        rise_transition (delay_template_2x2) {
          values ("12, 38", "24, 50");
        }
        cell_fall (delay_template_2x2) {
          values ("10, 22", "16, 30");
        }
        fall_transition (delay_template_2x2) {
          values ("11, 32", "20, 44");
        }
      }
    }
  }
}
