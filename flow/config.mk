PENMIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = modedec
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PENMIX_ROOT)/rtl/modedec.sv
export SDC_FILE      = $(PENMIX_ROOT)/flow/modedec.sdc

# slow: ss, 1.60 V, -40 C is the slowest of the kit's libraries (below our 1.71 V, -20 C); fast: ff, 1.95 V,
# 100 C the fastest (above 1.89 V, 85 C). Synthesis maps against the slow one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# a few dozen cells: the die is set by the power grid (met4 and met5 straps at ~27 um), not by the cells
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# no clock in the design: only the virtual clock of the SDC
export SKIP_CTS_REPAIR_TIMING = 1

# the decode maps to plain gates; the platform's adder map turns its and/xnor pairs into half adders
export ADDER_MAP_FILE :=
