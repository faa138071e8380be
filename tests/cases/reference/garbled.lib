/* The pin group A of sg13g2_inv_1 is never closed */
library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.00286745;
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }
