# ------------------------------------------------------------------
# model/model.mk   Channel model build, trim and overload records
# ------------------------------------------------------------------

MODEL_SOURCES := model/welcs_model_pkg.sv model/welcs_station_pkg.sv \
                 model/welcs_model.sv model/welcs_station.sv
MODEL_STATION := $(BUILD)/model/obj/welcs_station
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_RUNS     = $(BUILD)/signoff/welcs.sim.model/spec/model

.PHONY: model model-records

model: $(MODEL_STATION)

# Plain -O2 for the C++, with no tuning for the host, which miscompiles on some.
$(MODEL_STATION): $(MODEL_SOURCES) model/model.mk
	@mkdir -p $(@D)
	verilator --binary -j 1 -O3 -CFLAGS -O2 --top-module welcs_station \
	    -Mdir $(@D) -o welcs_station $(MODEL_SOURCES) >$(BUILD)/model/verilator.log

# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

# The model bench at each corner, then the trim task without trim mode
# and the overload bursts on the same parameters. Both records are
# committed under benches/records/.
model-records: $(MODEL_STATION) netlists
	sh model/records.sh

# ------------------------------------------------------------------
# Self-check
# ------------------------------------------------------------------

MODEL_CHECK := $(BUILD)/model/check/tb_welcs_model

.PHONY: model-test

$(MODEL_CHECK): model/welcs_model_pkg.sv model/welcs_model.sv tests/model/tb_welcs_model.sv model/model.mk
	@mkdir -p $(@D)
	verilator --binary -j 1 -O3 -CFLAGS -O2 --top-module tb_welcs_model \
	    -Mdir $(@D) -o tb_welcs_model model/welcs_model_pkg.sv model/welcs_model.sv \
	    tests/model/tb_welcs_model.sv >$(BUILD)/model/check.log

model-test: $(MODEL_CHECK)
	$(MODEL_CHECK)
