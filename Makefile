SIGNOFF_CONFIG := signoff/kerf_tdc.toml
BASE_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup tools tables netlist rtl-test pytest convert check signoff pending clean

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

build/netlist/tdc_encoder.spice: rtl/tdc_encoder.sv scripts/encoder_netlist.sh scripts/encoder_cdl.tcl
	sh scripts/encoder_netlist.sh

rtl-test:
	sh tests/rtl/run.sh

pytest: setup
	$(PYTHON) -m pytest -q tests

convert: setup netlist
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt

signoff: setup netlist
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: pytest rtl-test netlist signoff pending

clean:
	rm -rf build
