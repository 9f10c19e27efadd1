PYTHON ?= python3
BUILD := build
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all packages rtl layout extracted layout-png test signoff channel crossings record-linearity record-noise record-calibration plots clean

all: rtl

# the Python packages the measurement code imports; matplotlib only for the plots
PIP := $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore
packages:
	$(PIP) numpy scipy pytest

rtl: $(BUILD)/cal_ctrl_cosim.vvp $(BUILD)/cal_ctrl_cosim_quick.vvp

$(BUILD)/cal_ctrl_cosim.vvp: rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# the trim bench starts from the settled calibration state, so its controller waits four clocks
$(BUILD)/cal_ctrl_cosim_quick.vvp: rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Pcal_ctrl_cosim.START_WAIT=4 -o $@ $^

layout: $(BUILD)/layout/csa_core.gds

$(BUILD)/layout/csa_core.gds: layout/csa_core.tcl layout/resistor_layers.py
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csa_core.tcl > magic.log 2>&1
	klayout -b -r layout/resistor_layers.py -rd gds=$@

# the channel's benches take the core with its parallel fingers merged, at half the simulation time
extracted: $(BUILD)/extracted/csa_core_merged.spice

$(BUILD)/extracted/csa_core_merged.spice: $(BUILD)/layout/csa_core.gds layout/merge_fingers.py
	signoff extract signoff/csa.toml csa_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/csa_core.spice $@

layout-png: layout
	klayout -zz -r layout/csa_layout_png.py -rd gds=$(BUILD)/layout/csa_core.gds -rd png=doc/csa_layout.png

test: packages
	$(PYTHON) -m pytest -q tests

channel: packages rtl extracted
	signoff sim signoff/nestrak.toml channel --corner tt

signoff: rtl extracted
	signoff run signoff/nestrak.toml

# each block's shortest bench, and the whole channel, at the crossings of the specification's ranges
CROSSINGS := slow_cold_fast_passives fast_hot_low_supply fast_slow_passives
CROSSING_BENCHES := loop pulse noise servo_shift timediff pileup overrange trim channel
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_RUNS)
	@for log in $^; do grep -h "^[a-z_]* [a-z_]*: " $$log || echo "$$log: no figures"; done

$(BUILD)/crossings/%.log: rtl extracted
	mkdir -p $(BUILD)/crossings
	signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 --out $(BUILD)/crossings/$* > $@ 2>&1 || true

# records too long for CI, written to doc/records with the command and commit that made them
record-linearity: packages rtl extracted
	$(PYTHON) -m nestrak.records linearity

record-noise: packages extracted
	$(PYTHON) -m nestrak.records noise

# calibration statistics on the channel model over many seeds, outside CI
record-calibration: packages rtl
	$(PYTHON) -m nestrak.record_calibration

# the datasheet's curves, from the records and from pulse and channel runs at tt
plots: packages rtl extracted layout-png
	$(PIP) matplotlib
	$(PYTHON) -m nestrak.plots

clean:
	rm -rf $(BUILD)
