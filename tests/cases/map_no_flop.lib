/* ------------------------------------------------------------------
   map_no_flop.lib : library without a flip-flop, for mapping tests
   ------------------------------------------------------------------ */
library (nokit_no_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  cell (nokit_inv) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
