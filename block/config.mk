export DESIGN_NAME = ripple4
export PLATFORM    = sky130hd

# Views
# PROJECT_ROOT holds block/, BLOCK_VIEWS the lef/ and lib/ folders of the
# library, and CELL_GDS_DIR the GDS that Magic writes from each cell's .mag.
# The defaults take all three from the project's build/, so that the LEF and
# the GDS come from one drawing.
PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)
BLOCK_VIEWS  ?= $(PROJECT_ROOT)/build
CELL_GDS_DIR ?= $(PROJECT_ROOT)/build/gds
LIBRARY_CELLS = sumplace__fa_ccmos28t_1 sumplace__fa_hybrid26t_1 sumplace__fa_ss16t_1 sumplace__header_1

export VERILOG_FILES   = $(PROJECT_ROOT)/block/ripple4.v
export SDC_FILE        = $(PROJECT_ROOT)/block/constraint.sdc
export ADDITIONAL_LEFS = $(BLOCK_VIEWS)/lef/sumplace.lef
export ADDITIONAL_LIBS = $(BLOCK_VIEWS)/lib/sumplace__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(LIBRARY_CELLS),$(CELL_GDS_DIR)/$(cell).gds)

# Floorplan
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# Placement
# buffer_ports otherwise picks a delay cell, clkdlybuf4s50_1, which adds about
# 0.7 ns at each port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export OR_SEED = 1

# Metal fill
# USE_FILL stays at the flow's default of 0. The platform's fill writes its
# met2 to met5 shapes to GDS layers 7/28 to 13/28, which are not the kit's
# fill layers, since the platform's layer map lacks them.
