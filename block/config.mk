BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GERAL_ROOT := $(abspath $(BLOCK_DIR)/..)
$(if $(GERAL_CELLS),,$(error GERAL_CELLS is not set; the project's make block sets it))

export DESIGN_NAME = geral_block
export DESIGN_NICKNAME = geral_block
export PLATFORM = sky130hd

# NETLISTS
# Our own synthesis of the control, and the array from block/array.tcl
export SYNTH_NETLIST_FILES = $(GERAL_ROOT)/build/block/control.v $(GERAL_ROOT)/build/block/geral_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# GERAL CELLS
export ADDITIONAL_LEFS = $(foreach cell,$(GERAL_CELLS),$(GERAL_ROOT)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(GERAL_ROOT)/lib/geral__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(GERAL_CELLS),$(GERAL_ROOT)/build/gds/$(cell).gds)

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# HOOKS
# The geral instances and the bitlines stay dont_touch from the floorplan
# on, and get their supplies after the power grid.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/connect.tcl

# CLOCK TREE
# Only the root clock is built. The gated word and entry clocks drive
# dont_touch latch enables, which CTS would otherwise rewire (ODB-0370).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

export OR_SEED = 1
