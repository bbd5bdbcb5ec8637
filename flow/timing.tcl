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
source [file join [file dirname [info script]] arrival.tcl]

# The registers of cin and of the write lines share one gated clock net
# (gate_sample), so only their data paths take the derate.
set_timing_derate -clock -early 1.0
set_timing_derate -clock -late  1.0
set early_cin [arrival min rise cin fall]
set latest_write ""
foreach port {wr1[0] wr1[1] wr2[0] wr2[1] wr2[2]} {
    set delay [arrival max rise $port fall]
    if {$delay eq "" || $early_cin eq ""} {
        error "no timed path to $port or cin"
    }
    if {$latest_write eq "" || $delay > $latest_write} {
        set latest_write $delay
    }
}
puts "write_cin_skew_ns = [format %.4f [expr {$latest_write - $early_cin}]]"
