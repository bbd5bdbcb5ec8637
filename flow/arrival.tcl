# ------------------------------------------------------------------
# arrival.tcl   Delay of one port from its launching clock edge
# ------------------------------------------------------------------

# The delay of the worst (max) or best (min) path that ends in the given
# edge of the port, from the clock edge that launches it, or "" where no
# such path is timed. with_output_to_variable runs its body in a frame of
# its own, so the command is built here.
proc arrival {kind launch_edge port edge} {
    set command [list report_checks -path_delay $kind -${launch_edge}_from [get_clocks clk] \
                     -${edge}_to [get_ports $port] -digits 4]
    with_output_to_variable report $command
    set launch ""
    set arrival ""
    set seen ""
    foreach text [split $report "\n"] {
        if {$launch eq "" && [regexp {^\s+([-0-9.]+)\s+([-0-9.]+)\s+clock \S+ \((rise|fall) edge\)} $text -> increment time]} {
            set launch $time
        }
        if {$arrival eq "" && [regexp {^\s+([-0-9.]+)\s+data arrival time} $text -> time]} {
            set arrival $time
        }
        if {$seen eq "" && [regexp {([v^]) \S+ \(out\)} $text -> mark]} {
            set seen $mark
        }
    }
    if {$launch eq "" || $arrival eq "" || $seen ne [dict get {rise ^ fall v} $edge]} {
        return ""
    }
    return [expr {$arrival - $launch}]
}
