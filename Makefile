SIGNOFF_CONFIG := signoff/kerf_tdc.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN_CONFIGS := $(filter-out $(SIGNOFF_CONFIG),$(SIGNOFF_CONFIGS))
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low sf fs tt_rc_high tt_rc_low
WIRE_SCALES := 0.90 1.00 1.10
CROSSING_JOBS ?= 4
BASE_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup tools tables netlist layout layout-plot extract extract-line extract-array rtl-test pytest convert sweep sweep-converter check signoff crossings plots pending clean

setup: tools $(VENV)/.installed

tools:
	@for tool in ngspice yosys iverilog vvp openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT has no sky130A" >&2; exit 1; }

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

tables: setup
	$(PYTHON) scripts/tables.py

netlist: build/netlist/tdc_encoder.spice

layout: $(VENV)/.installed
	$(PYTHON) layout/tdc_line.py
	$(PYTHON) layout/strongarm_ff.py
	$(PYTHON) layout/sampler_array.py

# Magic's netlists of the drawn line, slice and array, then their fingers merged into the
# netlists that are simulated. The spine's resistor bodies are joined to the spine.
extract: extract-line extract-array

extract-line: layout
	signoff extract signoff/tdc_line.toml tdc_line -D extracted= --to build/magic
	$(PYTHON) layout/merge_fingers.py build/magic/tdc_line.spice build/extracted/tdc_line_nf.spice

extract-array: layout
	signoff extract signoff/sampler_array.toml strongarm_ff sampler_array -D extracted= --to build/magic
	$(PYTHON) layout/merge_fingers.py build/magic/strongarm_ff.spice build/extracted/strongarm_ff_nf.spice
	$(PYTHON) layout/merge_fingers.py build/magic/sampler_array.spice build/extracted/sampler_array_merged.spice
	$(PYTHON) layout/resistor_bodies.py build/extracted/sampler_array_merged.spice build/extracted/sampler_array_nf.spice

# The line and the array together, drawn small
layout-plot: layout
	$(PYTHON) layout/sampler_array.py --png

build/netlist/tdc_encoder.spice: rtl/tdc_encoder.sv flow/config.mk flow/constraint.sdc scripts/encoder_netlist.sh scripts/encoder_cdl.tcl scripts/encoder_wires.tcl
	sh scripts/encoder_netlist.sh

# The encoder's bench, as the rtl bench runs it, held to no failures and no unknown outputs
rtl-test:
	sh benches/rtl/run.sh
	grep -qx 'failures = 0' build/rtl/tdc_encoder_tb.log
	grep -qx 'reset_unknowns = 0' build/rtl/tdc_encoder_tb.log

pytest: setup
	$(PYTHON) -m pytest -q tests

convert: setup netlist extract
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt

# The dense sweep at the slow corner, outside CI
sweep: setup netlist extract
	signoff sim $(SIGNOFF_CONFIG) sweep --corner ss_cold --out build/sweep

# The same schedule on the whole converter, through its conditioner and encoder (doc/crossings.rst)
sweep-converter: setup netlist extract
	signoff sim crossings/kerf_tdc.toml sweep_converter --corner ss_cold --out build/sweep_converter

# The drawn blocks' configurations are short, so they run one after the other on one core beside
# the converter's, at a lower priority so that they take the cores it leaves idle, and their
# reports follow it. Every configuration runs whatever fails.
signoff: setup netlist extract
	@mkdir -p build/logs; \
	( status=0; for config in $(DRAWN_CONFIGS); do \
	    nice -n 10 signoff run $$config -j 1 > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	  done; exit $$status ) & drawn=$$!; \
	status=0; signoff run $(SIGNOFF_CONFIG) || status=1; \
	wait $$drawn || status=1; \
	cat $(patsubst signoff/%.toml,build/logs/%.log,$(DRAWN_CONFIGS)); exit $$status

# The blocks' shortest benches at the crossing corners, and line and walk with every wire
# capacitance scaled, outside CI (doc/crossings.rst)
crossings: setup netlist extract
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/kerf_tdc.toml walk sampler decisions conditioner --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings/$$corner > build/crossings.$$corner.log 2>&1 || true; \
	done
	@for scale in $(WIRE_SCALES); do \
	  $(PYTHON) scripts/crossings.py wires $$scale && \
	  signoff sim crossings/wires.toml line walk --corner tt --samples 0 -j $(CROSSING_JOBS) -D wires=build/wires/$$scale \
	    --out build/crossings/wires_$$scale > build/crossings.wires_$$scale.log 2>&1 || true; \
	done
	$(PYTHON) scripts/crossings.py

# The datasheet's plots, from the last signoff run of kerf_tdc
plots: setup
	$(PYTHON) scripts/plots.py build/signoff/kerf_tdc doc/plots

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: pytest rtl-test netlist signoff pending

clean:
	rm -rf build
