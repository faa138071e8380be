# ------------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts set-up of the lu8 reference
# ------------------------------------------------------------------------------

# Settings
#   delay  shortest period that closes at the slow corner
#   area   speed-free synthesis and the densest core that routes
SETTING ?= delay
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME     = lu8
export DESIGN_NICKNAME = lu8
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT)/rtl/lu8.v
export SDC_FILE        = $(PROJECT)/flow/reference/lu8.sdc

# Repair at the slow and the fast corner, as sign-off times them
export CORNERS         = slow fast

# Plain fill cells, because decap cells break M1.b
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL        = 1

export OR_SEED         = 1

# Tracks on the cells' grid and a wider global-routing margin
export MAKE_TRACKS     = $(PROJECT)/flow/reference/tracks.tcl
export FASTROUTE_TCL   = $(PROJECT)/flow/reference/fastroute.tcl
export PDN_TCL         = $(PROJECT)/flow/reference/pdn.tcl

include $(PROJECT)/flow/reference/$(SETTING).mk

export ABC_CLOCK_PERIOD_IN_PS = $(shell awk "BEGIN { print $(LU8_PERIOD_NS) * 1000 }")
