PENMIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = modedec
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PENMIX_ROOT)/rtl/modedec.sv
export SDC_FILE      = $(PENMIX_ROOT)/flow/modedec.sdc

# slow and fast lie just beyond our 1.71 to 1.89 V and -20 to 85 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# the power grid's met4 and met5 straps at ~27 um set the die, not the few dozen cells.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# no clock in the design
export SKIP_CTS_REPAIR_TIMING = 1

# drop the platform's adder map, which turns the decode's and/xnor pairs into half adders.
export ADDER_MAP_FILE :=

# the blocks drive their own switches
export DONT_BUFFER_PORTS = 1
