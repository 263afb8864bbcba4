# ==============================================================================
#  ccs_ceff.tcl  one cell's delays by OpenSTA's ccs_ceff calculator
# ==============================================================================

# library, netlist and the points to time, named by the bench
read_liberty $::env(EBBCURRENT_LIB)
read_verilog $::env(EBBCURRENT_NETLIST)
link_design  top
set_delay_calculator ccs_ceff

# one line a point: slew and load in, output rise and fall arrival out
set points [open $::env(EBBCURRENT_POINTS) r]
set delays [open $::env(EBBCURRENT_DELAYS) w]
while {[gets $points line] >= 0} {
    set slew [lindex $line 0]
    set load [lindex $line 1]
    set_input_transition $slew [get_ports in]
    set_load $load [get_ports out]
    report_checks -unconstrained > /dev/null
    set output [get_pins dut/$::env(EBBCURRENT_OUTPUT)]
    puts $delays "$slew $load [get_property $output arrival_max_rise] [get_property $output arrival_max_fall]"
}
close $points
close $delays
