# ------------------------------------------------------------------
# flow.mk   Logic place and route with the stock OpenROAD flow
# ------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: logic-flow

logic-flow:
	flow/logic_flow.sh

# ------------------------------------------------------------------
# Control-line delays of the routed logic, for the co-simulation
# ------------------------------------------------------------------

LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

.PHONY: logic-delays

logic-delays:
	cd build/flow/timing && for corner in tt_025C_1v80:0 ss_100C_1v60:1 ff_100C_1v95:0; do \
	    LIBERTY=$(LIBERTY_DIR)/sky130_fd_sc_hd__$${corner%:*}.lib DERATE=$${corner#*:} \
	    SDC=$(CURDIR)/flow/welcs_logic.sdc \
	    sta -no_init -no_splash -exit $(CURDIR)/flow/line_delays.tcl >delays_$${corner%:*}.log 2>&1 || exit 1; \
	    grep '^delay ' delays_$${corner%:*}.log >delays_$${corner%:*}.txt; done
