/* Case library of the stage model tests: output thresholds of 45 and 55%, */
/* slew thresholds of 10 to 90% (rise) and 30 to 70% (fall), derate 0.5. */
library (stage_thresholds) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 45 ;
  output_threshold_pct_fall : 55 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 30 ;
  slew_upper_threshold_pct_fall : 70 ;
  slew_derate_from_library : 0.5 ;
  lu_table_template (stage_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.2") ;
    index_2 ("0.001, 0.1") ;
  }
  cell (case_inv) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.5 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.021, 0.120", \
                  "0.041, 0.140") ;
        }
        rise_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
        cell_fall (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.0305, 0.080", \
                  "0.0505, 0.100") ;
        }
        fall_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
      }
    }
  }
  cell (slewed_inv) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.5 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.021, 0.120", \
                  "0.041, 0.140") ;
        }
        rise_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.052, 0.25", \
                  "0.052, 0.25") ;
        }
        cell_fall (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.0305, 0.080", \
                  "0.0505, 0.100") ;
        }
        fall_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.052, 0.25", \
                  "0.052, 0.25") ;
        }
      }
    }
  }
  cell (slow_first) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      max_capacitance : 0.5 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.121, 0.220", \
                  "0.141, 0.240") ;
        }
        rise_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
        cell_fall (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1305, 0.180", \
                  "0.1505, 0.200") ;
        }
        fall_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.021, 0.120", \
                  "0.041, 0.140") ;
        }
        rise_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
        cell_fall (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.0305, 0.080", \
                  "0.0505, 0.100") ;
        }
        fall_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
      }
    }
  }
  cell (slow_second) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      max_capacitance : 0.5 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.021, 0.120", \
                  "0.041, 0.140") ;
        }
        rise_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
        cell_fall (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.0305, 0.080", \
                  "0.0505, 0.100") ;
        }
        fall_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.121, 0.220", \
                  "0.141, 0.240") ;
        }
        rise_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
        cell_fall (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1305, 0.180", \
                  "0.1505, 0.200") ;
        }
        fall_transition (stage_2x2) {
          index_1 ("0.01, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
      }
    }
  }
}
