# ------------------------------------------------------------------
# flow.mk   Logic place and route with the stock OpenROAD flow
# ------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: logic-flow

logic-flow:
	flow/logic_flow.sh
