FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = conversion_control
export DESIGN_NICKNAME = nosphase
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/conversion_control.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# hold is repaired at the fast corner and setup at the slow one, in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a fixed area for 48 cells that holds four met4 power straps and the pins
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# the flow shares the machine with the simulations
export NUM_CORES = 2
