/* New side of the compare tests: INVx1_test cell_rise is 5 % up at (5, 0.36) and 4 ps up at (10, 0.72), and the XNOR groups are listed in the other order */
library (compare_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72");
  }
  cell (INVx1_test) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.51;
      fall_capacitance : 0.4;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          index_2 ("0.36, 0.72");
          values ( \
            "10.5, 20.0", \
            "50.0, 104.0" \
          );
        }
        rise_transition (delay_2x2) {
          
