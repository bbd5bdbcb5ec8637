# ------------------------------------------------------------------
# timing.tcl   Routed slack of the logic at one corner
# ------------------------------------------------------------------

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled      1

read_liberty $::env(LIBERTY)
read_verilog welcs_logic.v
link_design welcs_logic

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef welcs_logic.spef

# Reports
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_clock_latency

# Figures
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# ------------------------------------------------------------------
# Skew of the lines that open the residue writes and cin
# ------------------------------------------------------------------

# The channel simulates cin and the residue write lines with one delay, and
# their order at the P11 rise comes from the blocks' drivers. The routed
# skew is taken with the write lines late and cin early, both falling.
# This comes after the slack figures, since it changes the derates.
proc arrival {port edge kind} {
    # with_output_to_variable runs its body in a frame of its own, so the
    # command is built here
    with_output_to_variable report \
        [list report_checks -path_delay $kind -${edge}_to [get_ports $port] -digits 4]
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
        if {[regexp {([v^]) \S+ \(out\)} $text -> mark]} {
            set seen $mark
        }
    }
    if {$launch eq "" || $arrival eq "" || $seen ne [dict get {rise ^ fall v} $edge]} {
        error "no $kind path to $port ($edge)"
    }
    return [expr {$arrival - $launch}]
}

# The registers of cin and of the write lines share one gated clock net
# (gate_sample), so only their data paths take the derate.
set_timing_derate -clock -early 1.0
set_timing_derate -clock -late  1.0
set early_cin [arrival cin fall min]
set latest_write 0.0
foreach port {wr1[0] wr1[1] wr2[0] wr2[1] wr2[2]} {
    set latest_write [expr {max($latest_write, [arrival $port fall max])}]
}
puts "write_cin_skew_ns = [format %.4f [expr {$latest_write - $early_cin}]]"
