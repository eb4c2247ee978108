/* First row of cell_rise for the playback bench's load lookup.
   Loads 1, 2, 4 and 8 fF; slopes 3, 4 and 5 ps/fF. */
library (bench_table) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.002, 0.004, 0.008");
  }
  cell (table_cell) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ("0.010, 0.013, 0.021, 0.041", \
                  "0.030, 0.036, 0.047, 0.075");
        }
      }
    }
  }
}
