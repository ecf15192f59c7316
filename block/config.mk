# OpenROAD-flow-scripts design configuration of the routed block (abtgate specification, section 8.1).
# Read by the flow through block/block.mk, which sets TOP and BLOCK_PLATFORM (the run-time copy of the
# sky130hs platform adapted by block/platform.py).
export DESIGN_NAME  = clksel_bank
export PLATFORM     = sky130hs
export PLATFORM_DIR = $(BLOCK_PLATFORM)

# Gate-level netlist written as source: synthesis is skipped (ABC cannot map this library).
export VERILOG_FILES       = $(TOP)/block/clksel_bank.v
export SYNTH_NETLIST_FILES = $(TOP)/block/clksel_bank.v
export SDC_FILE            = $(TOP)/block/clksel_bank.sdc

# Supplies and dont_touch; no tie-cell repair, no port buffers: the flow keeps the netlist as written.
export PRE_FLOORPLAN_TCL      = $(TOP)/block/pre_floorplan.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS      = 1
# No timing repair after clock-tree synthesis or global routing: every instance and signal net is
# dont_touch, so it could change nothing, and at global routing the resizer stopped the flow on the
# tri-state net z8 with its two drivers ("[ERROR RSZ-0074] Failed to build tree from global routes for pin
# 'tri0/Z' and net 'z8' ... found route to 1 pins, expected 2") when the block had setup violations (a
# copy of the SDC with a 1.65 ns period). K-sta judges the timing of the routed block.
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# A 40.32 x 39.96 um core (84 sites x 12 rows, corners on the site and row grid): wide enough for one
# VDD and one VSS stripe of the platform's met4/met5 grid (pitch 27.14 / 27.2 um) and for the 32 ports
# on the die edge.
export DIE_AREA  = 0 0 50.88 53.28
export CORE_AREA = 5.28 6.66 45.6 46.62
export PLACE_DENSITY = 0.40

export NUM_CORES = 2
