/* Small library in both name styles, for the parser and reader tests */
library ("small_typ") {
    define(ileff_note, cell, string);
    define ( ileff_weight , pin , float ) ;
    technology (cmos) ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : 1V ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "pf") ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : "50" ;
    slew_lower_threshold_pct_rise : 20
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ; /* trailing comment */
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1.0 ;
    lu_table_template (delay_3x2) {
        variable_1 : input_net_transition ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2") ;
    }
    /* A comment
       over three
       lines */
    cell ("small_inv") {
        area : 1.25 ;
        cell_footprint : inv ;
        ileff_note : "quoted \
continued" ;
        pg_pin (VDD) { pg_type : primary_power ; voltage_name : VDD ; }
        pg_pin ("VSS") {
            pg_type : "primary_ground" ;
            voltage_name : "VSS" ;
        }
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
            related_power_pin : VDD ;
            related_ground_pin : "VSS" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_3x2) {
                    index_1 ("0.01, 0.1, 0.5") ;
                    index_2 ("0.001, 0.01") ;
                    values ( \
                        "0.011, 0.021", \
                        "0.031, 0.041", \
                        "0.051, 0.061" \
                    ) ;
                }
                cell_fall (delay_3x2) {
                    values ("0.1, 0.2", \
                            "0.3, 0.4", "0.5, 0.6") ;
                }
            }
        }
    }
    cell (small_buf) {
        area : 2 ;
        pin (A, B) {
            direction : input ;
        }
        pin (Y) {
            direction : output ;
            function : "A&B"
            timing () {
                related_pin : "A" ;
                cell_fall (delay_3x2) {
                    values ("1, 2", "3, 4", "5, 6") ;
                }
            }
        }
    }
}
