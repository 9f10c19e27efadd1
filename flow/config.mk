export DESIGN_HOME := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_HOME)/../rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_HOME)/cal_ctrl.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
