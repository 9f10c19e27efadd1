PYTHON ?= python3
BUILD := build

.PHONY: all rtl test signoff channel clean

all: rtl

rtl: $(BUILD)/cal_ctrl_cosim.vvp $(BUILD)/cal_ctrl_cosim_quick.vvp

$(BUILD)/cal_ctrl_cosim.vvp: rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# the trim bench starts from the settled calibration state, so its controller waits four clocks
$(BUILD)/cal_ctrl_cosim_quick.vvp: rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Pcal_ctrl_cosim.START_WAIT=4 -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

channel: rtl
	signoff sim signoff/nestrak.toml channel --corner tt

signoff: rtl
	signoff run signoff/nestrak.toml

clean:
	rm -rf $(BUILD)
