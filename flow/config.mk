export DESIGN_NAME = snostep_ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# place the netlist that make logic synthesised and the benches simulate
export VERILOG_FILES = $(ROOT_DIR)/rtl/snostep_ctrl.sv
export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/logic/ctrl.v
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# ss at 1.60 V and -40 C is slower than at 100 C for every path of this block (temperature
# inversion), and ff at 1.95 V is the fastest view that the kit has, 30 mV under the macro's 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the resizer's own choice for port buffers is a delay cell (clkdlybuf4s15), half of the budget
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5
# every path runs from a pin to a pin, so hold holds by any positive delay, and a margin would
# only put delay cells at the ports
export HOLD_SLACK_MARGIN = 0
export OR_SEED = 1
