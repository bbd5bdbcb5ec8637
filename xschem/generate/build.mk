# ------------------------------------------------------------------
# xschem/generate/build.mk   Leaf schematics from their generators
# ------------------------------------------------------------------

GENERATED  := $(patsubst xschem/generate/%.py,%,$(wildcard xschem/generate/welcs_*.py))
SCHEMATICS := $(GENERATED:%=$(BUILD)/schematics/%.sch)

.PHONY: schematics schematics-check

# signoff compares these with the committed schematics
all: schematics

schematics: $(SCHEMATICS)

$(BUILD)/schematics/%.sch: xschem/generate/%.py xschem/generate/schematic.py
	@mkdir -p $(@D)
	$(PYTHON) -B $< $(@D)

$(BUILD)/schematics/welcs_bias.sch: xschem/generate/welcs_conveyor.py

# Regenerate every time, so a stale or edited copy under build/ can't hide a difference.
schematics-check:
	@mkdir -p $(BUILD)/schematics
	@for cell in $(GENERATED); do $(PYTHON) -B xschem/generate/$$cell.py $(BUILD)/schematics || exit 1; done
	@stale=$$(for cell in $(GENERATED); do cmp -s $(BUILD)/schematics/$$cell.sch xschem/$$cell.sch || echo $$cell; done); \
	if [ -n "$$stale" ]; then echo "differ from their generators:" $$stale; exit 1; fi
	@echo "$(words $(GENERATED)) schematics match their generators"
