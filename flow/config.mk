FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = dewtrip_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dewtrip_decoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corner libraries
# the decoder's rail sits within a few mV of VDD, and the selects must hold down to the lowest
# trimmed trip (1.595 V), so the slow corner is ss at 1.60 V. at that supply the -40 C library is
# slower than the 100 C one, and at 1.95 V it is also the one with less hold slack
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the die is wide enough for two straps of the stock grid on met4 and met5
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.3

# the resizer picks a delay cell (clkdlybuf4s15_1) for the pin buffers, which costs about 1 ns a
# pin at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
