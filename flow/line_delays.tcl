# ------------------------------------------------------------------
# line_delays.tcl   Routed delay of every control line at one corner
# ------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_verilog welcs_logic.v
link_design welcs_logic

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef welcs_logic.spef

# Only the slow corner keeps the sign-off derate
if {$::env(DERATE) == 0} {
    set_timing_derate -early 1.0
    set_timing_derate -late  1.0
}

source [file join [file dirname [info script]] arrival.tcl]

# Arrival at half supply, counted from the launching edge, for lines
# launched on the rising edge (rise, fall) and on the falling edge
foreach port [get_ports -filter "direction == output"] {
    set name [get_full_name $port]
    set line "delay $name"
    foreach launch_edge {rise fall} {
        foreach edge {rise fall} {
            set delay [arrival max $launch_edge $name $edge]
            if {$delay eq ""} {
                append line " -"
            } else {
                append line [format " %.4f" $delay]
            }
        }
    }
    puts $line
}
