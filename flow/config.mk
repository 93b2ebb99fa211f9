# Controller on sky130hd, for the stock flow in $(FLOW_HOME)
HOUND_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hound_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOUND_ROOT)/rtl/hound_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOUND_ROOT)/flow/hound_ctrl.sdc

# Timing corners
# The two libraries bracket the macro's 0 to 70 C and 1.62 to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core holds two met4 power stripes, which sets its size. The logic is about forty cells.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

export OR_SEED = 1
