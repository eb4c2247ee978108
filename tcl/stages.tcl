# ======================================================================
# stages.tcl  OpenSTA timing of the stage cases
# ======================================================================
# cases.tcl sets liberty, design and cases, one list a case:
#   index input_port {tie_port level ...} input_edge output_edge slew_ns
#   driver_input driver_output receiver_input output_port
source cases.tcl

# Design, parasitics and calculator
read_liberty $liberty
read_verilog design.v
link_design $design
read_spef design.spef
set_cmd_units -time ns -capacitance pF
set_delay_calculator dmp_ceff_elmore

# Input slews and tied side inputs
foreach item $cases {
    lassign $item index input ties input_edge output_edge slew
    set_input_transition $slew [get_ports $input]
    foreach {port level} $ties {
        set_case_analysis $level [get_ports $port]
    }
}

# One path and its driver arcs a case
foreach item $cases {
    lassign $item index input ties input_edge output_edge slew driver_input driver_output receiver_input output
    puts "ileff: case $index"
    report_checks -from [get_ports $input] -${output_edge}_through [get_pins $receiver_input] \
        -to [get_ports $output] -fields {slew cap input_pins} -digits 6 -unconstrained
    report_dcalc -from $driver_input -to $driver_output -digits 6
    puts "ileff: end $index"
}
