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

# Arrival at half supply, counted from the launching edge, for lines
# launched on the rising edge (rise, fall) and on the falling edge
foreach port [get_ports -filter "direction == output"] {
    set name [get_full_name $port]
    set line "delay $name"
    foreach launch_edge {rise fall} {
        foreach edge {rise fall} {
            # The report runs outside this scope, so its command is built here
            set command [list report_checks -path_delay max -${launch_edge}_from [get_clocks clk] \
                             -${edge}_to [list $name] -digits 4]
            with_output_to_variable report $command
            set launch ""
            set arrival ""
            foreach text [split $report "\n"] {
                if {$launch eq "" && [regexp {^\s+([-0-9.]+)\s+([-0-9.]+)\s+clock \S+ \((rise|fall) edge\)} $text -> increment time]} {
                    set launch $time
                }
                if {$arrival eq "" && [regexp {^\s+([-0-9.]+)\s+data arrival time} $text -> time]} {
                    set arrival $time
                }
            }
            if {$launch eq "" || $arrival eq ""} {
                append line " -"
            } else {
                append line [format " %.4f" [expr {$arrival - $launch}]]
            }
        }
    }
    puts $line
}
