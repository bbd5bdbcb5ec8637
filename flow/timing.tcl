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
proc arrival {port edge kind} {
    with_output_to_variable report {
        report_checks -path_delay $kind -to [get_ports $port] -${edge}_to [get_ports $port] -digits 4
    }
    set launch ""
    set arrival ""
    foreach text [split $report "\n"] {
        if {$launch eq "" && [regexp {^\s+([-0-9.]+)\s+([-0-9.]+)\s+clock \S+ \((rise|fall) edge\)} $text -> increment time]} {
            set launch $time
        }
        if {[regexp {^\s+([-0-9.]+)\s+data arrival time} $text -> time]} {
            set arrival $time
        }
    }
    if {$launch eq "" || $arrival eq ""} {
        error "no $kind path to $port ($edge)"
    }
    return [expr {$arrival - $launch}]
}

set early_cin [arrival cin fall min]
set latest_write 0.0
foreach port {wr1[0] wr1[1] wr2[0] wr2[1] wr2[2]} {
    set latest_write [expr {max($latest_write, [arrival $port fall max])}]
}
puts "write_cin_skew_ns = [format %.4f [expr {$latest_write - $early_cin}]]"
