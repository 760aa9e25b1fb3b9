# elevenbit-vco-mash: build, main job and tests
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/vco_mash_ctrl.sv rtl/vco_mash_ctrl_cosim.sv

.PHONY: all build rtl adc test unit signoff pending sizing clean

all: adc

build: rtl circuits/cap_array.spice build/gds/cap_array.gds

rtl: build/rtl/vco_mash_ctrl.vvp

build/rtl/vco_mash_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/vco_mash_ctrl_cosim.sv rtl/vco_mash_ctrl.sv

circuits/cap_array.spice: circuits/cap_array.py
	$(PYTHON) circuits/cap_array.py

# DRAWN ARRAY
# gdstk script: the layout and its gradient check, printed
build/gds/cap_array.gds: layout/cap_array.py
	$(PYTHON) layout/cap_array.py $@

# MAIN JOB
# the whole converter at the typical corner, at each DC input of the transfer rows
adc: build
	signoff sim signoff/vco_mash.toml adc --corner tt
	@cat build/signoff/vco_mash.sim.adc/spec/table.md

# TESTS
test: build unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
