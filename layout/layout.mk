# ------------------------------------------------------------------
# layout.mk   Drawn charge amplifier core
# ------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE    := welcs_chargeamp

.PHONY: layout

layout: $(BUILD)/layout/$(CORE).gds $(BUILD)/netlist/$(CORE).spice

$(BUILD)/layout/$(CORE).gds: layout/$(CORE).tcl
	@mkdir -p $(@D)
	cd $(@D) && LAYOUT_OUT=. magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath $<) >$(CORE).log 2>&1 </dev/null || { tail -20 $(CORE).log; exit 1; }
	@test -s $@

# The drawn core's schematic: its three leaves without their wire-load
# estimates, which the extraction replaces.
$(BUILD)/netlist/$(CORE).spice: $(BUILD)/netlist/welcs_conveyor.spice $(BUILD)/netlist/welcs_cmfb.spice \
                                $(BUILD)/netlist/welcs_resmem.spice spice/$(CORE).spice
	cat $^ | grep -v '^C' >$@
