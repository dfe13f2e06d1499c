# ============================================================================
# dcalc.tcl   driver delay into each pin, early and late
# ============================================================================
#
# utcap prove-dcalc sets the environment: UTCAP_LIBERTY (the driver's file
# first), UTCAP_NETLIST, UTCAP_TOP, UTCAP_SLEW, UTCAP_LOADS (port and load
# pairs) and UTCAP_DRIVERS (the driver instances to report).

foreach path $::env(UTCAP_LIBERTY) {
    read_liberty $path
}
read_verilog $::env(UTCAP_NETLIST)
link_design $::env(UTCAP_TOP)

set_input_transition $::env(UTCAP_SLEW) [all_inputs]
foreach {port load} $::env(UTCAP_LOADS) {
    set_load $load [get_ports $port]
}

# one report a driver and analysis, between markers
foreach instance $::env(UTCAP_DRIVERS) {
    foreach analysis {min max} {
        puts "UTCAP dcalc $instance $analysis begin"
        report_dcalc -from $instance/A -to $instance/Y -$analysis -digits 6
        puts "UTCAP dcalc $instance $analysis end"
    }
}
