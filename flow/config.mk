export DESIGN_NAME = ebetrace_ctrl
export DESIGN_NICKNAME = ebetrace_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ebetrace_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ebetrace_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, repaired together
# The kit has no view at 1.62 V or 1.98 V. ss at 1.60 V and -40 C is slower than
# ss at 100 C, and ff at 1.95 V and -40 C is the fastest view in the kit.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# two met4 and two met5 straps cross the core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.65

export HOLD_SLACK_MARGIN = 0.15
export OR_SEED = 1
