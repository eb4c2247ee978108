/* Case Liberty of the wire step: inv_1 A with a missing capacitance; the header is that of the committed sg13g2 sample */
library (ileff_sg13g2_stdcell_typ_1p20V_25C) {
  /* Written by ileff characterise from its own ngspice runs on ihp-sg13g2 (sg13g2_stdcell). */
  /* Corner typ_1p20V_25C: 25 C, 1.2 V. Header from sg13g2_stdcell_typ_1p20V_25C.lib. */
  /* ngspice-45: 16 processes, 7034 transients. */
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1pW" ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  operating_conditions (typ_1p20V_25C) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : typ_1p20V_25C ;
  default_max_transition : 2.5074 ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VSS, 0) ;
  lu_table_template (delay_template_14x10) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14") ;
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10") ;
  }
  lu_table_template (delay_template_14x12) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14") ;
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12") ;
  }
  lu_table_template (delay_template_15x11) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15") ;
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11") ;
  }
  lu_table_template (delay_template_19x9) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19") ;
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9") ;
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input ;

    }
  }
}
