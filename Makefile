# ------------------------------------------------------------------
# Makefile   Welcs build, benches and tests
# ------------------------------------------------------------------

PYTHON   ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
PACKAGES := python3-numpy python3-pytest patch

# xschem and ngspice keep files under HOME, which CI may leave empty.
export HOME := $(or $(HOME),$(CURDIR)/$(BUILD)/home)
export PDK_ROOT

LEAVES   := welcs_memcell welcs_cdac welcs_comparator welcs_conveyor \
            welcs_cmfb welcs_resmem welcs_bias
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all setup netlists logic signoff test unit channel clean

all: netlists logic model layout

# ------------------------------------------------------------------
# Set-up, main job and tests
# ------------------------------------------------------------------

setup:
	@missing=$$(for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for tool in xschem ngspice iverilog verilator yosys openroad sta signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done

channel: setup all
	signoff sim signoff/welcs.toml channel --corner tt --samples 0
	@cat $(BUILD)/signoff/welcs.sim.channel/spec/channel/tt/post.log

unit: setup all
	$(MAKE) -s logic-test
	$(MAKE) -s model-test
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs whole, even after one fails.
signoff: setup all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit signoff

# ------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends, which the
# hand-run decks need as real cards.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(BUILD)/xschem) -N $*.spice $< >$(BUILD)/xschem/$*.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(BUILD)/xschem/$*.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# The CDAC's bit slices are netlisted from their own schematics and symbols.
$(BUILD)/netlist/welcs_cdac.spice: xschem/welcs_cdac_bit.sch xschem/welcs_cdac_bit.sym \
                                   xschem/welcs_cdac_lsb.sch xschem/welcs_cdac_lsb.sym

clean:
	rm -rf $(BUILD)

-include rtl/build.mk
-include flow/flow.mk
-include layout/layout.mk
-include benches/records.mk
-include model/model.mk
