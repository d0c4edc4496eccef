# ORFS configuration of misquad_ctrl on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = misquad_ctrl
export DESIGN_NICKNAME = misquad_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/misquad_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 35.36

# A buffer ahead of a qsel NOR2 would draw crowbar current from a pin that
# floats in power-down, so no port gets a buffer; the outputs have their own.
export DONT_BUFFER_PORTS = 1

# Timing-driven placement first strips every buffer, the RTL's output drivers
# among them, so placement is driven by wire length alone.
export GPL_TIMING_DRIVEN = 0
