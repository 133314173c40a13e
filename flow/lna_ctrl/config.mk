# lna_ctrl through the stock OpenROAD flow (ORFS) on sky130hd (architecture: Control logic and
# power-down). scripts/ctrl_flow.sh runs $FLOW_HOME's Makefile with this file as DESIGN_CONFIG and
# WORK_HOME under build/ctrl; nothing is written into $FLOW_HOME.
CTRL_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_DIR)/../..)

export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/lna_ctrl.sv
export SDC_FILE      = $(CTRL_DIR)/constraint.sdc

# Two corners, so that the flow repairs both (signoff help closing: Every kit). The amplifier runs
# from 1.62-1.98 V over -40 to 105 C. Slow: ss at 1.60 V and -40 C. The kit's ss views at or below
# the least supply are 1.60 V at -40 C and at 100 C, and at 1.60 V the cold one is the slower
# (temperature inversion: the worst path read 1.78 ns against 1.46 ns at 100 C in OpenSTA on this
# netlist; notes/lna_ctrl-slow-corner-hot.md); the flow bench times the hot one as well. Fast: ff
# at 1.95 V and -40 C, the kit's fastest view (no ff view above 1.95 V; 1.98 V is 1.5 % more
# supply, and 100 C is 5 C short of 105 C, which the SDC's 5 % derates cover).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A few gates and six output buffers (sw drives about 0.5 pF): a 60 x 60 um die holds them with
# room for the pins and two met4 and met5 straps of the platform's grid (pitch about 27 um).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.40

# Port buffers: the flow's own choice here is clkdlybuf4s15_1, a delay cell (0.53 ns at the slow
# corner on band's path), which the platform's MATCH_CELL_FOOTPRINT then keeps; buf_2 instead.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Hold repair keeps 50 ps over the least input-to-output delay against the virtual clock (the
# SDC), at the fast corner. Setup repair aims at 0.3 ns under the 2 ns limit at the slow corner,
# which it does not reach (it stops at about 0.23 ns, with a warning RSZ-0062); with no margin it
# stopped at 0.17 ns.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.3

# Deterministic and small: a fixed thread count and a repeatable synthesis (make ctrl-repeat
# runs the flow a second time and compares the final netlist and DEF with the first run's).
export NUM_CORES = 2
export SYNTH_REPEATABLE_BUILD = 1

# The cells' layout from the kit: the platform ships its own copy of sky130_fd_sc_hd.gds, which
# differs from the kit's (Magic's full DRC flags licon.8a twice in its buf_16, not in the kit's).
# The platform's config.mk sets GDS_FILES after this file, hence the override.
override export GDS_FILES := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
