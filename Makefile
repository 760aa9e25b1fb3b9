# elevenbit-vco-mash: build, main job and tests
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/vco_mash_ctrl.sv rtl/vco_mash_ctrl_cosim.sv

.PHONY: all build rtl adc test unit signoff pending cpu sizing clean crossed crossed_adc vco_loaded flow chain chain_tight \
	sine datasheet piece piece_tighter supply powerup_crossed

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

# LOGIC FLOW
# stock OpenROAD flow of the logic on sky130hd, outputs under build/flow
flow:
	$(PYTHON) flow/flow.py

# TESTS
test: build unit signoff pending cpu

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ngspice's analysis CPU time of each bench in the last signoff runs
cpu:
	@echo "== core-minutes"; $(PYTHON) benches/cpu_table.py $(addprefix build/signoff/,$(notdir $(CONFIGS:.toml=)))

# ONCE, OUTSIDE CI
# two runs at a time: make -j2 crossed, make -j2 crossed_adc, make -j2 vco_loaded
# each log keeps what signoff printed for its run; a failed row is a result, so the logs are kept.
# A vco run also repeats its corner at 1.62 V for the idle-margin row that names that supply
CROSSINGS := ff_hot_vdd_low ss_cold_vdd_high ff_hot_rc_high ss_cold_rc_low sf_typical fs_typical ff_hot_rc_high_vdd_low
CROSSED_BENCHES := comparator vco ntf
WORST_CROSSING ?= ff_hot_rc_high
LOCKED_CORNERS := tt ss_cold ff_hot

crossed: build
	$(MAKE) $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSINGS),build/crossed/$(bench).$(corner).log))
	@grep -h "^row\|idle_margin_mv\|^comparator\|^ntf" build/crossed/*.log

crossed_adc: build
	$(MAKE) $(foreach vin,m0p5 0p0 0p5,build/crossed/adc_$(vin).$(WORST_CROSSING).log)

vco_loaded: build
	$(MAKE) $(foreach corner,$(LOCKED_CORNERS),build/loaded/vco_loaded.$(corner).log build/loaded/vco.$(corner).log)

# vin in the name as m0p5 for -0.5
build/crossed/adc_%.log:
	mkdir -p build/crossed
	-signoff sim benches/crossed.toml adc --corner $(subst .,,$(suffix $*)) --at vin=$(subst p,.,$(subst m,-,$(basename $*))) --samples 0 --out build/crossed/adc_$* > $@.part 2>&1
	mv $@.part $@

build/crossed/%.log:
	mkdir -p build/crossed
	-signoff sim benches/crossed.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 --out build/crossed/$* > $@.part 2>&1
	mv $@.part $@

build/loaded/%.log:
	mkdir -p build/loaded
	-signoff sim benches/crossed.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out build/loaded/$* > $@.part 2>&1
	mv $@.part $@

# TRANSISTOR RUNS OF THE MODEL BENCH
# the chain, comparator and gm-noise decks at each locked corner, one run at a time, and the chain
# once more at reltol 1e-5 at tt (note "Model chain")
chain: build
	$(MAKE) $(foreach corner,$(LOCKED_CORNERS),build/chain/chain.$(corner).log)

chain_tight: build
	$(MAKE) build/chain/chain_tight.tt.log

build/chain/%.log:
	mkdir -p build/chain
	signoff sim benches/chain.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out build/chain/$* > $@.part 2>&1
	mv $@.part $@
	@cat build/chain/$*/spec/$(basename $*)/$(subst .,,$(suffix $*))/command.log

# the whole converter on transistors and the model on one coherent -3 dBFS sine at tt: 128 compared
# conversions, about an hour of one core on a quiet machine; the model bench runs first for its parameters
SINE_RUN := build/sine/tran/spec/sine/tt
SINE_MODEL := build/sine/model/spec/model/tt

sine: build
	signoff sim signoff/vco_mash.toml model --corner tt --out build/sine/model
	signoff sim benches/sine.toml sine --corner tt --samples 0 --out build/sine/tran
	$(PYTHON) benches/sine_compare.py $(SINE_RUN) $(SINE_MODEL) --plot doc/sine_compare.png

# STAGE ERRORS INSIDE THE CONVERTER
# sixteen conversions of the sine deck at tt, at the configuration's settings and at reltol 1e-4 with
# bypass off and a 50 ps step, side by side (one ngspice thread each); then each run's stage errors
PIECE_RUNS := build/piece/piece build/piece/piece_tight

piece: build
	$(MAKE) $(addsuffix .log,$(PIECE_RUNS))
	$(PYTHON) benches/stage_errors.py $(foreach run,$(PIECE_RUNS),$(run)/spec/$(notdir $(run))/tt)

# the tighter settings checked once more, at reltol 1e-5, bypass off and a 20 ps step
piece_tighter: build
	$(MAKE) build/piece/piece_tight.log build/piece/piece_tighter.log
	$(PYTHON) benches/stage_errors.py $(foreach run,piece_tight piece_tighter,build/piece/$(run)/spec/$(run)/tt)

build/piece/%.log:
	mkdir -p build/piece
	-signoff sim benches/piece.toml $* --corner tt --samples 0 --out build/piece/$* > $@.part 2>&1
	mv $@.part $@

# K AGAINST SUPPLY
# the window deck alone at 1.62 and 1.98 V at each locked corner's process and temperature
SUPPLY_RUNS := $(foreach corner,$(LOCKED_CORNERS),$(corner)_vdd1p62 $(corner)_vdd1p98)

supply: build
	$(MAKE) $(addprefix build/supply/,$(addsuffix .log,$(SUPPLY_RUNS)))
	@grep -H "^window " build/supply/*.log

build/supply/%.log:
	mkdir -p build/supply
	-signoff sim benches/window.toml window --corner $(word 1,$(subst _vdd, ,$*)) \
		--at vdd=$(subst p,.,$(word 2,$(subst _vdd, ,$*))) --out build/supply/$* > $@.part 2>&1
	mv $@.part $@

# POWER-UP
# the power-up deck once at each crossing (CI runs it at the locked corners); three runs at a time:
# make -j3 powerup_crossed
powerup_crossed: build
	$(MAKE) $(foreach corner,$(CROSSINGS),build/powerup_crossed/$(corner).log)
	@grep -H "^powerup" build/powerup_crossed/*.log

build/powerup_crossed/%.log:
	mkdir -p build/powerup_crossed
	-signoff sim benches/crossed.toml powerup --corner $* --out build/powerup_crossed/$* > $@.part 2>&1
	mv $@.part $@

# the datasheet's plots from the model bench's runs of the last `make test` (matplotlib)
datasheet:
	$(PYTHON) doc/datasheet_plots.py build/signoff/vco_mash/spec/model

sizing:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
