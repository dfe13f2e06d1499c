# ============================================================================
# path.tcl   timed path of two drivers into four clock pins
# ============================================================================
#
# utcap prove-path sets the environment: UTCAP_LIBERTY, UTCAP_NETLIST,
# UTCAP_TOP, UTCAP_SLEW, UTCAP_INPUT (the path's input port) and
# UTCAP_ENDPOINT (one of the four clock pins).

foreach path $::env(UTCAP_LIBERTY) {
    read_liberty $path
}
read_verilog $::env(UTCAP_NETLIST)
link_design $::env(UTCAP_TOP)

set_input_transition $::env(UTCAP_SLEW) [all_inputs]

# early and late arrival of each edge at the clock pin, between markers
set start [get_ports $::env(UTCAP_INPUT)]
set end [get_pins $::env(UTCAP_ENDPOINT)]
foreach edge {rise fall} {
    foreach analysis {min max} {
        puts "UTCAP path $edge $analysis begin"
        report_checks -unconstrained -from $start -${edge}_to $end -path_delay $analysis -digits 6
        puts "UTCAP path $edge $analysis end"
    }
}
