# gabramp sequencer on sky130_fd_sc_hd through the stock flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = seq
export DESIGN_NICKNAME = gabramp_seq
export PLATFORM = sky130hd

# the package first, since seq.sv imports it in its header
export VERILOG_FILES = $(PROJECT_DIR)/rtl/seq_pkg.sv $(PROJECT_DIR)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# About 160 cells fill two fifths of this core, which still holds three straps of the stock grid's
# met4 and met5. The core's corners sit on the site and row grid.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10.12 10.88 80.04 78.88
export PLACE_DENSITY = 0.45

# repair against both Liberty corners that the final STA uses
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The final STA adds a 5 % derate early and late, which the flow's repair does not see, so both
# repairs aim past zero by about that much of the clock and data paths.
export SETUP_SLACK_MARGIN = 0.4
export HOLD_SLACK_MARGIN = 0.15

export NUM_CORES ?= 2
