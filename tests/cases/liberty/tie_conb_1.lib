/* ======================================================================
   tie_conb_1.lib  sky130_fd_sc_hd__conb_1 with one delay table
   ======================================================================
   The kit Liberty gives its tie cells no delay table, which the Liberty
   reader refuses before the characteriser sees the cell, so this library
   adds one under the output */
library ("tie_typ") {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "pf") ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1.0 ;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.1") ;
        index_2 ("0.001, 0.01") ;
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.75 ;
        pin ("HI") {
            direction : output ;
            function : "1" ;
            timing () {
                cell_rise (delay_2x2) {
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
        pin ("LO") {
            direction : output ;
            function : "0" ;
        }
    }
}
