# pawl-gain build and runs

PYTHON ?= python3
BUILD := build

.PHONY: all install rtl levels gmid test check convert signoff clean

all: rtl

# Python packages of the benches and tests
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: $(BUILD)/cosim/dither_source.vvp

$(BUILD)/cosim/dither_source.vvp: benches/cosim/dither_source.sv rtl/prbs.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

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

clean:
	rm -rf $(BUILD)

# README test command: pytest, then every configuration whole
check: install rtl
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
