CELLS := geral_latbit_1 geral_latrd_1 geral_rdrv_4 geral_camx_1
KIT_CELLS := sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__ebufn_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__xnor2_1
LIBERTY_TYPICAL := lib/geral__tt_025C_1v80.lib
PLANNED := $(sort $(basename $(notdir $(wildcard doc/planned/*.tcl))))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= $(shell nproc)
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
PARTS := 0 1 2 3 4 5 6 static
SLOWEST_FIRST := geral_camx_1 geral_latrd_1 geral_rdrv_4 geral_latbit_1

.PHONY: all layout planned schematics extract lef pin-access characterise lib verilog block check signoff clean

all: layout schematics

# LAYOUT
# One Magic process a cell, JOBS at a time
layout:
	printf '%s\n' $(CELLS) | xargs -P $(JOBS) -I {} env GERAL_CELLS={} GERAL_OUT=build $(MAGIC) scripts/build.tcl

# PLANNED CELLS
# Layouts of the descriptions in doc/planned, which are not signed off yet
planned:
	printf '%s\n' $(PLANNED) | xargs -P $(JOBS) -I {} env GERAL_CELLS={} GERAL_OUT=build/planned \
		GERAL_CELL_DIR=doc/planned $(MAGIC) scripts/build.tcl

# SCHEMATICS
schematics:
	@for cell in $(CELLS); do scripts/netlist.sh $$cell build/xschem || exit 1; done

# EXTRACTION
# The kit cells that ours replace are extracted beside them for the
# leakage tests
extract:
	signoff extract signoff/geral.toml $(CELLS) $(KIT_CELLS)

# PIN ACCESS
# OpenROAD's access points for every pin in every orientation, from the
# LEF in build/lef; fails on any pin with fewer than two
pin-access:
	GERAL_LEF_DIR=build/lef openroad -exit -no_init -no_splash scripts/pin_access.tcl > build/pin_access.txt

# CHARACTERISATION
# One job for each cell, corner and input slew, and one for the static
# figures, each in a run folder of its own with one ngspice, JOBS at a time
# and the slowest cells first. Needs the extracted netlists and the LEF.
characterise:
	rm -rf build/char build/lib
	for cell in $(SLOWEST_FIRST); do for corner in $(CORNERS); do for part in $(PARTS); do \
		echo "$$cell $$corner $$part build/char/$$corner/$$cell.$$part.tcl"; done; done; done \
		| xargs -P $(JOBS) -L 1 tclsh char/characterise.tcl
	for corner in $(CORNERS); do \
		tclsh char/liberty.tcl $$corner build/char/$$corner build/lef build/lib/geral__$$corner.lib $(CELLS) || exit 1; \
	done

# Committed Liberty is the rebuilt Liberty, copied by hand after a change
lib: characterise
	cp $(addprefix build/lib/geral__,$(addsuffix .lib,$(CORNERS))) lib/

# Committed LEF is the rebuilt LEF, copied by hand after a layout change
lef: layout
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) lef/

# VERILOG MODELS
# Committed models are the rebuilt ones, copied by hand after a change of
# the typical Liberty
verilog:
	tclsh char/verilog.tcl $(LIBERTY_TYPICAL) build/verilog

# BLOCK
# Our own synthesis of the control and the generated array, then
# OpenROAD-flow-scripts from the floorplan to the final GDS. Needs the
# layout and lib/, and writes the flow's output to build/block/flow.log
# with its step times at the end.
KIT_LIB := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BLOCK_FLOW := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(JOBS) GERAL_CELLS="$(CELLS)"

block:
	rm -rf build/block
	mkdir -p build/block
	KIT_LIB=$(KIT_LIB) OUT=build/block/control.v yosys -q -c block/synth.tcl -l build/block/synth.log
	tclsh block/array.tcl build/block/geral_block.v
	tclsh block/array.tcl build/block/geral_block_power.v power
	$(BLOCK_FLOW) > build/block/flow.log 2>&1 || { tail -n 40 build/block/flow.log; exit 1; }
	awk '/^Log +Elapsed/ { table = "" } { table = table $$0 "\n" } /^Total/ { last = table } \
		END { printf "%s", last }' build/block/flow.log

check:
	scripts/check.sh

signoff: all
	signoff run signoff/geral.toml

clean:
	rm -rf build
