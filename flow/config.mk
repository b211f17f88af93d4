# spiloc_ctrl through the OpenROAD flow (ORFS, $(FLOW_HOME)) on sky130hd.
# Read by `make -C $(FLOW_HOME) DESIGN_CONFIG=<this file> WORK_HOME=<a run folder>`; the bench
# (benches/flow.py) and `make flow` give WORK_HOME outside the sources and NUM_CORES = 2.
# SPILOC_ROOT is the project's root (the bench passes it; by default the folder above this one).

ifeq ($(origin SPILOC_ROOT),undefined)
SPILOC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
export SPILOC_ROOT

export DESIGN_NAME     = spiloc_ctrl
export DESIGN_NICKNAME = spiloc_ctrl
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in read_slang (no plugin). SYNTH_ARGS = -noabc leaves out
# the generic synth's own abc pass on sky130hd; the flow's mapping to the Liberty still runs its
# abc step (the bench sets a short TMPDIR and a TERM for it: known traps).
export VERILOG_FILES      = $(sort $(wildcard $(SPILOC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(SPILOC_ROOT)/flow/spiloc_ctrl.sdc
# SDC_FILE is unset in the clock tree step: the post-tree script reads the SDC from this name.
export SPILOC_SDC         = $(SPILOC_ROOT)/flow/spiloc_ctrl.sdc

# Two Liberty corners, repaired together. Slow: ss at 1.60 V and 100 C, the nearest slow hd view
# the kit has (none at 125 C): 0.11 V below the specification's ss (1.71 V) and 25 C below it.
# Fast: ff at 1.95 V and -40 C, 0.06 V above the specification's ff (1.89 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Cells the kit lists as breaking its DRC deck (libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells:
# Magic's drc(full) finds licon.8a in clkdlybuf4s15_1 and a2111oi_0 as placed here): not used.
export DONT_USE_CELLS += $(shell cat $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells)

# Floorplan: a small block, square. Counted (bench flow, 2026-12-24): 2,277 cells and 22,400 um2
# after synthesis; 2,519 cells and 26,400 um2 routed (48 % of the core), 423 of them flops.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Repair: hold with a margin at the fast corner; the tree's own repair is skipped and done in
# the post-tree script, after the SDC has been read again with the built tree (flow/post_cts.tcl).
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SPILOC_ROOT)/flow/post_cts.tcl
