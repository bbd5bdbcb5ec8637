# ------------------------------------------------------------------
# benches/records.mk   Long channel records, run at tt and recorded
# ------------------------------------------------------------------

RECORDS     := benches/records
RECORD_RUNS := $(BUILD)/records
NGSPICE     ?= ngspice

REFERENCE_OPTIONS := klu method=trap bypass=0 reltol=1e-4
LONG_STOP         := 2.285u

.PHONY: records channel-reference channel-long

records: channel-reference channel-long

channel-reference: $(RECORDS)/channel_reference.txt

channel-long: $(RECORDS)/channel_long.txt

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Each run is the channel bench at tt with its options or length swapped,
# run by plain ngspice in its own folder. The CPU time goes beside it.
define channel_run
	@mkdir -p $(@D)
	sed -e 's#\$$ROOT#$(CURDIR)#' spice/welcs_logic.spice >$(@D)/welcs_logic.spice
	sed -e 's#^\.include #.include $(CURDIR)/#' \
	    -e 's#$(CURDIR)/spice/welcs_logic.spice#welcs_logic.spice#' \
	    $(1) benches/channel.sp >$(@D)/deck.sp
	cd $(@D) && /usr/bin/time -f "%U %S" -o cpu.txt $(NGSPICE) -b deck.sp >run.log 2>&1
endef

CHANNEL_INPUTS := benches/channel.sp benches/welcs_stimulus.spice benches/welcs_probes.spice \
                  spice/welcs_channel.spice spice/welcs_logic.spice spice/welcs_sampler.spice \
                  spice/welcs_chargeamp.spice $(NETLISTS) $(BUILD)/logic/welcs_logic.vvp

$(RECORD_RUNS)/reference/channel.txt: $(CHANNEL_INPUTS)
	$(call channel_run,-e 's#^\.option klu .*#.option $(REFERENCE_OPTIONS)#')

$(RECORD_RUNS)/bench/channel.txt: $(CHANNEL_INPUTS)
	$(call channel_run,)

$(RECORD_RUNS)/long/channel.txt: $(CHANNEL_INPUTS)
	$(call channel_run,-e 's#^\.tran 1n .*#.tran 1n $(LONG_STOP)#')

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

cpu_minutes = awk '{ printf "cpu_minutes = %.1f\n", ($$1 + $$2) / 60 }' $(1)

# A comparison that cannot be made is recorded with its reason, and the target fails.
$(RECORDS)/channel_reference.txt: $(RECORD_RUNS)/reference/channel.txt $(RECORD_RUNS)/bench/channel.txt \
                                  meas/channel.py meas/resolution.py meas/waveforms.py
	@mkdir -p $(@D)
	{ echo "# Channel at tt, reference options: $(REFERENCE_OPTIONS)"; \
	  $(PYTHON) meas/channel.py $(RECORD_RUNS)/reference; \
	  $(call cpu_minutes,$(RECORD_RUNS)/reference/cpu.txt); \
	  echo; echo "# Channel at tt, bench options: $$(grep '^\.option klu' benches/channel.sp)"; \
	  $(PYTHON) meas/channel.py $(RECORD_RUNS)/bench; \
	  $(call cpu_minutes,$(RECORD_RUNS)/bench/cpu.txt); \
	  echo; echo "# Bench against reference, node before each comparator edge"; \
	} >$@.new || { rm -f $@.new; exit 1; }
	$(PYTHON) meas/resolution.py $(RECORD_RUNS)/bench $(RECORD_RUNS)/reference >>$@.new 2>&1; \
	    status=$$?; mv $@.new $@; exit $$status

$(RECORDS)/channel_long.txt: $(RECORD_RUNS)/long/channel.txt meas/channel.py meas/waveforms.py
	@mkdir -p $(@D)
	{ echo "# Channel at tt, bench options, 32 conversions after the hold-off"; \
	  $(PYTHON) meas/channel.py $(RECORD_RUNS)/long; \
	  $(call cpu_minutes,$(RECORD_RUNS)/long/cpu.txt); \
	} >$@.new || { rm -f $@.new; exit 1; }
	mv $@.new $@

# ------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------

# Each block's short benches at the crossings of benches/crossings.toml,
# outside CI. The table of figures is kept beside the other records.
CROSSED_BENCHES := comparator chargegain cmfb_loop lfnoise startup sar_static switch_ron cdac_timing
CROSSED_CORNERS := ff_hot_1v7,ff_cold,ss_cold_1v9,ss_cold_lowrc,ff_hot_highrc,sf_cold,fs_cold,sf_hot,fs_hot

# The record of a crossed run: its table, then each row at each crossing.
# $(1) run folder, $(2) title, $(3) record
define crossed_record
@test -s $(1)/spec/table.md || { echo "$(3): no table was written"; exit 1; }
@mkdir -p $(RECORDS)
{ echo "# $(2)"; echo; cat $(1)/spec/table.md; echo; echo "Each row at each crossing:"; echo; echo '```'; \
  awk -F, 'NR > 1 { line[$$1] = line[$$1] sprintf(" %s=%.4g", $$2, $$3) } \
           END { for (row in line) print row ":" line[row] }' $(1)/spec/values.csv | sort; \
  echo '```'; } >$(RECORDS)/$(3)
endef

CROSSED_TITLE      := Block benches at the crossed corners of benches/crossed.toml, schematic
CROSSED_CORE_TITLE := Drawn core at the crossed corners of benches/crossings.toml, extracted

.PHONY: crossed crossed-core

crossed: netlists logic
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	    --out $(BUILD)/crossed || true
	$(call crossed_record,$(BUILD)/crossed,$(CROSSED_TITLE),crossed.md)

# The drawn core's chargegain bench on its extraction at the same
# crossings, outside CI.
crossed-core: netlists layout
	signoff sim benches/crossed_core.toml chargegain --corner $(CROSSED_CORNERS) --samples 0 \
	    --out $(BUILD)/crossed_core || true
	$(call crossed_record,$(BUILD)/crossed_core,$(CROSSED_CORE_TITLE),crossed_core.md)

# ------------------------------------------------------------------
# Overload
# ------------------------------------------------------------------

# The channel bench at ss_hot with the tone at 1.25 times full scale
# (1.0 V peak differential), outside CI.
.PHONY: channel-overload

channel-overload: netlists logic
	signoff sim signoff/welcs.toml channel --corner ss_hot --samples 0 --at amp=1.0 \
	    --out $(BUILD)/overload || true
	@test -s $(BUILD)/overload/spec/channel/ss_hot*/post.log || { echo "channel-overload: no post.log"; exit 1; }
	@mkdir -p $(RECORDS)
	{ echo "# Channel at ss_hot, tone at 1.25 times full scale (amp = 1.0 V), schematic"; \
	  cat $(BUILD)/overload/spec/channel/ss_hot*/post.log; } >$(RECORDS)/channel_overload.txt

# ------------------------------------------------------------------
# Charge-gain drift
# ------------------------------------------------------------------

# The chargegain bench over 0, 27 and 85 C at tt and ss (the slow corner's
# supply, 1.7 V), outside CI. Each run prints the gain at every code.
.PHONY: gain-drift

gain-drift: netlists logic
	signoff sim signoff/welcs.toml chargegain --corner tt,ss_hot --samples 0 --at temp=0,27,85 \
	    --out $(BUILD)/drift || true
	@test -s $(BUILD)/drift/spec/table.md || { echo "gain-drift: no table was written"; exit 1; }
	@mkdir -p $(RECORDS)
	{ echo "# Charge gain over temperature at tt and ss (1.7 V), schematic"; echo; \
	  for log in $(BUILD)/drift/spec/chargegain/*/post.log; do \
	    echo "## $$(basename $$(dirname $$log))"; grep -E '^(gain_code[0-7]|gain_best|best_code) = ' $$log; echo; \
	  done; } >$(RECORDS)/gain_drift.txt

# ------------------------------------------------------------------
# Trim drift
# ------------------------------------------------------------------

# The chargegain bench at each process corner, at 27 C and 1.8 V where
# the code is picked and at the four temperature and supply extremes,
# outside CI. meas/trim_drift.py gives the drift at the picked code.
.PHONY: trim-drift

TRIM_DRIFT_CORNERS := tt,ss_hot,ff_hot

trim-drift: netlists logic
	signoff sim signoff/welcs.toml chargegain --corner $(TRIM_DRIFT_CORNERS) --samples 0 \
	    --at temp=27 --at vdd=1.8 --out $(BUILD)/trim_drift/nominal || true
	signoff sim signoff/welcs.toml chargegain --corner $(TRIM_DRIFT_CORNERS) --samples 0 \
	    --at temp=0,85 --at vdd=1.7,1.9 --out $(BUILD)/trim_drift/extremes || true
	@mkdir -p $(RECORDS)
	{ echo "# Charge gain at the code picked at 27 C and 1.8 V, at the temperature and supply extremes,"; \
	  echo "# schematic; ss and ff carry their resistor and capacitor corners"; echo; \
	  $(PYTHON) meas/trim_drift.py $(BUILD)/trim_drift/nominal/spec/chargegain \
	      $(BUILD)/trim_drift/extremes/spec/chargegain; \
	} >$(RECORDS)/trim_drift.txt.new || { rm -f $(RECORDS)/trim_drift.txt.new; exit 1; }
	mv $(RECORDS)/trim_drift.txt.new $(RECORDS)/trim_drift.txt

# ------------------------------------------------------------------
# Whole-channel start-up
# ------------------------------------------------------------------

# The channel bench at tt from zero supply: the operating point is taken
# with vdd at 0 V, so every capacitor that hangs on the supply or on the
# logic's lines starts uncharged, the supply steps on at t = 0, and every
# channel has a delay of 2. rst_n is released at 20 ns, after three clock
# edges, because the co-simulated RTL sees no reset edge at t = 0 and its
# registers stay unknown when released earlier (uic fails the same way).
.PHONY: channel-startup

channel-startup: $(RECORDS)/channel_startup.txt

$(RECORD_RUNS)/startup/channel.txt: $(CHANNEL_INPUTS)
	$(call channel_run,-e 's#^vvdd vdd 0 {vdd}#vvdd vdd 0 PWL(0 0 100p {vdd})#' \
	    -e 's#d0=0 d1=2 d2=1 d3=3#d0=2 d1=2 d2=2 d3=2#')

$(RECORDS)/channel_startup.txt: $(RECORD_RUNS)/startup/channel.txt meas/channel.py meas/waveforms.py
	@mkdir -p $(@D)
	{ echo "# Channel at tt from zero supply, supply on at 0, rst_n released at 20 ns, dsel = 2"; \
	  $(PYTHON) meas/channel.py $(RECORD_RUNS)/startup; \
	  $(call cpu_minutes,$(RECORD_RUNS)/startup/cpu.txt); \
	} >$@.new || { rm -f $@.new; exit 1; }
	mv $@.new $@

# ------------------------------------------------------------------
# Drawn core's mismatch run
# ------------------------------------------------------------------

# The chargegain bench on the drawn core's extraction at tt with twelve
# fixed-seed mismatch samples, as the specification's mismatch run has,
# outside CI (53 CPU-minutes in its first run). CI runs the first four samples as
# core_gain_mismatch. The record keeps every sample's gains per code and
# best gain, and the target fails when a sample misses -1.04 to -0.96 or
# its run failed, after writing the record.
.PHONY: core-mismatch

CORE_MISMATCH_SAMPLES := 12

core-mismatch: netlists layout
	signoff sim signoff/welcs_chargeamp.toml chargegain --corner tt --samples $(CORE_MISMATCH_SAMPLES) \
	    --out $(BUILD)/core_mismatch >$(BUILD)/core_mismatch.log 2>&1 || true
	@mkdir -p $(RECORDS)
	$(PYTHON) meas/core_mismatch.py $(BUILD)/core_mismatch/spec/chargegain $(CORE_MISMATCH_SAMPLES) \
	    >$(RECORDS)/core_mismatch.txt.new; status=$$?; \
	mv $(RECORDS)/core_mismatch.txt.new $(RECORDS)/core_mismatch.txt; cat $(RECORDS)/core_mismatch.txt; exit $$status
