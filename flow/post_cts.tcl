# ------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock tree is built
# ------------------------------------------------------------------

# ORFS unsets SDC_FILE by this step, so the constraints come in under a
# name of their own. Reading them again drops the propagated clocks.
source $::env(WELCS_SDC)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
