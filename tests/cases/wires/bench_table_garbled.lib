/* Faulty cell_rise tables, one cell each */
library (bench_table_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (descending) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.002, 0.008");
          values ("0.010, 0.013, 0.021, 0.041", \
                  "0.030, 0.036, 0.047, 0.075");
        }
      }
    }
  }
  cell (repeated) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.001, 0.004, 0.008");
          values ("0.010, 0.013, 0.021, 0.041", \
                  "0.030, 0.036, 0.047, 0.075");
        }
      }
    }
  }
  cell (short_row) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ("0.010, 0.013, 0.021", \
                  "0.030, 0.036, 0.047, 0.075");
        }
      }
    }
  }
  cell (garbled_value) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.004, 0.008");
          values ("0.010, 0.0x13, 0.021, 0.041", \
                  "0.030, 0.036, 0.047, 0.075");
        }
      }
    }
  }
  cell (no_values) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.004, 0.008");
        }
      }
    }
  }
  cell (no_loads) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          values ("0.010, 0.013, 0.021, 0.041", \
                  "0.030, 0.036, 0.047, 0.075");
        }
      }
    }
  }
  cell (one_load) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001");
          values ("0.010", "0.030");
        }
      }
    }
  }
}
