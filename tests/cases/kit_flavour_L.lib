/* Small Liberty of flavour L for the kit report of two flavours: an inverter and a buffer */
library (kit_flavour_L) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  cell (INVx1_ASAP7_75t_L) {
    area : 0.044;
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
        timing_type : combinational;
      }
    }
  }
  cell (BUFx2_ASAP7_75t_L) {
    area : 0.058;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
  }
}
