# pawl-gain build and runs

PYTHON ?= python3
BUILD := build

.PHONY: all install rtl levels gmid test check convert signoff crossings crossings-report clean layout layout-png \
	flow plots model-seeds

all: rtl

# Python packages of the benches and tests
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: $(BUILD)/cosim/dither_source.vvp

$(BUILD)/cosim/dither_source.vvp: benches/cosim/dither_source.sv rtl/prbs.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# stage-1 core drawing, IHP PCells through KLayout
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mdac1_core.py

# The LVS netlist is the core with its OTA and arrays, without the estimated wire loads.
layout:
	$(KLAYOUT_RUN)
	mkdir -p $(BUILD)/lvs
	{ echo "* mdac1_core for LVS, written by make layout from ip/ without the cparasitic wire loads"; \
	  sed '/cparasitic/d' ip/mdac1_core.sp ip/ota.sp ip/cdac1.sp; } > $(BUILD)/lvs/mdac1_core.sp

# picture of the drawn core for the docs
layout-png:
	MDAC1_CORE_PNG=doc/mdac1_core.png $(KLAYOUT_RUN)

# calibration logic through the kit's stock OpenROAD flow, with its routed timing, in build/flow
flow:
	$(PYTHON) benches/flow.py

# datasheet curves and tables from a signoff run of signoff/adc.toml, for example
# make plots RUN=build/signoff/adc LABEL="CI run of 2026-12-22 on commit abc1234"
RUN ?= $(BUILD)/signoff/adc
LABEL ?= signoff run in $(RUN)
plots:
	$(PYTHON) doc/plots.py $(RUN) "$(LABEL)"

# gain-estimate error over 100 capacitor mismatch seeds at each corner of a signoff run, outside CI
model-seeds:
	for corner in typical slow_hot slow_cold fast_cold; do \
	  $(PYTHON) tools/model_seeds.py $(RUN)/spec/model/$$corner --seeds 100 --jobs 4 || exit 1; \
	done

levels:
	$(PYTHON) tools/levels.py

gmid:
	$(PYTHON) tools/gmid.py --corner typical

test:
	$(PYTHON) -m pytest -q tests

convert: install rtl
	signoff sim signoff/adc.toml adc_ramp --corner typical --out $(BUILD)/sim-convert

signoff: rtl
	signoff run signoff/adc.toml

# Each block's shortest bench at the crossings of benches/crossings.toml, outside CI (make -j8 crossings).
# A run that fails is kept and listed, so that doc/crossings.md can record it.
CROSSINGS := ff_hot_low ss_passives_best ff_passives_worst
CROSSING_BENCHES := ota_loop mdac1_settling comparator_offset clockgen_phases bias_startup bootstrap_track \
	dac_switches_settle comparator_array comparator_array_hold sampling_skew
CROSSING_LOGS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(BUILD)/crossings/$(b)-$(c).log))
CROSSINGS_RUN ?= make crossings of $(shell date -u +%F) on commit $(shell git rev-parse --short HEAD 2>/dev/null)
CROSSINGS_REPORT = $(PYTHON) tools/crossings_report.py doc/crossings.md "$(CROSSINGS_RUN)" $(CROSSING_LOGS)

crossings: $(CROSSING_LOGS)
	@grep -l '^crossing run failed' $(CROSSING_LOGS) || echo "every crossing run ended"
	$(CROSSINGS_REPORT)

# doc/crossings.md from the logs at hand, with a row for every run not yet made
crossings-report:
	$(CROSSINGS_REPORT)

$(BUILD)/crossings/%.log:
	mkdir -p $(dir $@)
	rm -rf $(BUILD)/crossings/$*
	signoff sim benches/crossings.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
	  --samples 0 --out $(BUILD)/crossings/$* > $@ 2>&1 || echo "crossing run failed: exit $$?" >> $@

clean:
	rm -rf $(BUILD)

# README test command: pytest, then every configuration whole
# The configurations run at the same time, each into its own log, which is printed once all have ended.
check: install rtl layout
	$(PYTHON) -m pytest -q tests
	mkdir -p $(BUILD)
	status=0; pids=""; logs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=$(BUILD)/signoff-$$(basename $$config .toml).log; logs="$$logs $$log"; \
	  echo "signoff run $$config, log in $$log"; \
	  signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do echo "== $$log"; cat $$log; done; \
	exit $$status
