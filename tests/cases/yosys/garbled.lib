/* ileff test input: a library cut off inside a cell */
library (garbled) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (inv) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
