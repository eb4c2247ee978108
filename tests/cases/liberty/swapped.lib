/* Template whose first variable is the load and second the slew */
library (swapped_typ) {
    delay_model : table_lookup ;
    time_unit : "100ps" ;
    voltage_unit : "1mV" ;
    leakage_power_unit : "1uW" ;
    capacitive_load_unit (1000, ff) ;
    input_threshold_pct_rise : 40 ;
    input_threshold_pct_fall : 60 ;
    output_threshold_pct_rise : 45 ;
    output_threshold_pct_fall : 55 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_lower_threshold_pct_fall : 30 ;
    slew_upper_threshold_pct_rise : 90 ;
    slew_upper_threshold_pct_fall : 70 ;
    slew_derate_from_library : 0.5 ;
    lu_table_template (load_first_2x3) {
        variable_1 : total_output_net_capacitance ;
        variable_2 : input_net_transition ;
        index_1 ("0.002, 0.02") ;
        index_2 ("0.05, 0.2, 0.8") ;
    }
    cell (template_axes) {
        area : 3 ;
        pin (A) { direction : input ; }
        pin (Y) {
            direction : output ;
            function : "A" ;
            timing () {
                related_pin : A ;
                cell_rise (load_first_2x3) {
                    values ("1, 2, 3", "4, 5, 6") ;
                }
            }
        }
    }
    cell (own_axes) {
        area : 3 ;
        pin (A) { direction : input ; }
        pin (Y) {
            direction : output ;
            function : "A" ;
            timing () {
                related_pin : A ;
                cell_rise (load_first_2x3) {
                    index_1 ("0.004, 0.04") ;
                    index_2 ("0.03, 0.3, 0.9") ;
                    values ("1, 2, 3", "4, 5, 6") ;
                }
            }
        }
    }
    cell (unknown_template) {
        area : 3 ;
        pin (A) { direction : input ; }
        pin (Y) {
            direction : output ;
            function : "A" ;
            timing () {
                related_pin : A ;
                cell_rise (missing_template) {
                    index_1 ("0.004, 0.04") ;
                    index_2 ("0.03, 0.3, 0.9") ;
                    values ("1, 2, 3", "4, 5, 6") ;
                }
            }
        }
    }
    cell (no_area) {
        pin (A) { direction : input ; }
    }
    cell (no_table) {
        area : 1 ;
        pin (A) { direction : input ; }
        pin (Y) { direction : output ; function : "A" ; }
    }
}
