# ORFS configuration of tunref_ctrl (rtl/tunref_ctrl.sv) on sky130hd. Run by tunref/flowbench.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=$(nproc)
# (the Makefile's own targets up to `finish`; `make lvs` is not called: sky130hd's LVS deck fails as installed).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TUNREF_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = tunref_ctrl
export DESIGN_NICKNAME = tunref_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TUNREF_ROOT)/rtl/tunref_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# SystemVerilog through Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Two corners, repaired and reported together (signoff help closing): the slow one for setup, the fast one for
# hold. TUNREF runs from 1.7 to 1.9 V and -40 to 125 C; the nearest Liberty outside that box on each side:
# ss at 1.60 V, -40 C (below 1.7 V; at low voltage sky130hd is slowest cold) and ff at 1.95 V, -40 C.
# tt (the platform's) stays the synthesis library.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns beyond zero at the fast corner, so that the final slack is not left at a few ps
export HOLD_SLACK_MARGIN = 0.1

# A small die: the logic's 45 registers and its gates take about 1,700 um2 after synthesis; a 60 x 60 um core
# (3,400 um2 of rows) leaves room for the clock tree, the hold buffers and the drivers of T[0] (0.9 pF, in the
# constraint), and spans two met4 and two met5 straps of the platform's grid (pitch 27 um). Routed: 184 cells,
# 2,177 um2, 64% of the rows (logs/.../6_report.json of `python3 -m tunref.flowbench`).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.50

# one seed for the whole flow, fixed
export OR_SEED = 1
