# stock OpenROAD flow on the logic for sky130hd; benches/flow.tcl runs it with PROJECT set
# to the project's root and WORK_HOME to its run folder
export DESIGN_NAME = euclase_logic
export DESIGN_NICKNAME = euclase_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# adders mapped by the flow, which needs the hierarchical flow to get past synthesis
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# repaired at the kit's slow and fast corners; synthesis maps with the platform's typical
# library, because the platform's config sets LIB_FILES after this file is read
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# setup repair keeps the flow's defaults, since the worst 5 % without the last gasp left
# endpoints failing after clock tree repair on a netlist that full repair closed
