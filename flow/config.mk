# ------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the Welcs logic
# ------------------------------------------------------------------

export DESIGN_NAME     = welcs_logic
export DESIGN_NICKNAME = welcs_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(WELCS_ROOT)/rtl/welcs_clock_gate.sv $(WELCS_ROOT)/rtl/welcs_logic.sv
export SDC_FILE           = $(WELCS_ROOT)/flow/welcs_logic.sdc
export WELCS_SDC          = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------

LIBERTY               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------

export DIE_AREA          = 0 0 90 90
export CORE_AREA         = 2.76 2.72 87.4 87.04
export PLACE_DENSITY     = 0.75
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------------
# Repair and routing
# ------------------------------------------------------------------

export HOLD_SLACK_MARGIN            = 0.05
export SETUP_SLACK_MARGIN           = 0.05
export SKIP_CTS_REPAIR_TIMING       = 1
override export MATCH_CELL_FOOTPRINT = 0
export CTS_ARGS                     = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                                      -sink_clustering_size 30 -sink_clustering_max_diameter 100
export POST_CTS_TCL                 = $(WELCS_ROOT)/flow/post_cts.tcl
export SKIP_REPORT_METRICS          = 1
export DETAILED_ROUTE_END_ITERATION = 10
export NUM_CORES                    = 1
