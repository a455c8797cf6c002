PIPVANE_CTRL_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PIPVANE_CTRL_ROOT := $(abspath $(PIPVANE_CTRL_DIR)/../..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pipvane_ctrl
export DESIGN_NICKNAME = pipvane_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PIPVANE_CTRL_ROOT)/rtl/,settle_ctrl.sv chop_div.sv enable_seq.sv pipvane_ctrl.sv)
export SDC_FILE = $(PIPVANE_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not only at the platform's typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
