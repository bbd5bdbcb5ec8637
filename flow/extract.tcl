# ------------------------------------------------------------------
# extract.tcl   Routed parasitics and antenna check of the logic
# ------------------------------------------------------------------

read_db $::env(RESULTS)/5_route.odb

puts "antenna_nets = [check_antennas]"

extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef welcs_logic.spef
write_verilog welcs_logic.v
