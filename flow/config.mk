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

export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 2.76 2.72 87.4 87.04
export PLACE_DENSITY = 0.75

# buffer_ports picks the delay cell clkdlybuf4s15_1 unless a buffer is named.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------------
# Clock tree, repair and routing
# ------------------------------------------------------------------

# The tree is built on the ungated clock alone (-clk_nets), which feeds the
# clock gates, the phase counter and the clock inverter. Each gate then drives
# its own group directly, as sized in the RTL. The stock flow put two levels
# of clkbuf_8 behind every gate, and that tree took a quarter of the logic's
# power while it delayed every control line. Dummy loads are left out, as
# they balance nothing here.
CLOCK_BUFFERS                 = sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS               = -clk_nets clk -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                                -dont_use_dummy_load -buf_list "$(CLOCK_BUFFERS)" -root_buf sky130_fd_sc_hd__clkbuf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WELCS_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# The platform sets this to 1 later, which keeps every cell at its
# synthesised width, output buffers included.
override export MATCH_CELL_FOOTPRINT = 0

export DETAILED_ROUTE_END_ITERATION = 10
export SKIP_REPORT_METRICS          = 1
export NUM_CORES                    = 1
