# lna_ctrl's constraints (architecture: Control logic and power-down; design review F20).
# The decode has no register: every input-to-output path is timed against a virtual clock of
# 2 ns with zero input and output delay, so that setup slack = 2 ns - the path's delay (the
# architecture's limit on every path) and hold slack = the path's least delay. A virtual clock
# rather than set_max_delay, because the flow's timing repair and reports group paths by clock.
current_design lna_ctrl

create_clock -name vclk -period 2.0
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# 5 % on every cell and net delay, early and late (on-chip variation, and the 5 C and 30 mV by
# which the kit's Liberty views fall short of the amplifier's range: flow/lna_ctrl/config.mk).
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers: band, trim[1:0] and pd come from the integrator's control register through its
# output buffer; each input is driven by the kit's buf_1, the weakest buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]

# Loads: each output's real gate load in the amplifier, plus its wire from this block to the core
# or the bias block, as the floorplan of the whole amplifier measures it (layout/floorplan.py, at
# 0.1 fF/um; the top level carries the same wires, Cw_sw, Cw_en_*, Cw_pd_b). Gate loads are gate
# charge / vdd from a tt transient, 0 to 1.8 V with drain and source at vss, on the drawn core's
# extracted devices (build/layout/lna_core.spice), plus the core's extracted wire on the net:
#   sw:    Msw, 64 fingers of 5/0.15 um: 409 fF; core wire 60 fF; floorplan 58 fF  -> 0.527 pF
#   en_b0: Msb0, 40 fingers of 6/0.15 um: 306 fF; core wire 18 fF; floorplan 7 fF  -> 0.331 pF
#   en_b1: Msb1, as Msb0; floorplan 4 fF                                           -> 0.328 pF
#   en_t0: Mst0, 2 fingers of 6/0.15 um: 15 fF; core wire 3 fF; floorplan 8 fF     -> 0.026 pF
#   en_t1: Mst1a and Mst1b, 4 fingers of 6/0.15 um: 31 fF; core wire 5 fF; 8 fF    -> 0.044 pF
#   pd_b:  lna_bias's XMFS (0.42/3 um) and XPD (pfet 1/0.15 um): 8 fF; floorplan 25 fF -> 0.033 pF
set_load 0.527 [get_ports sw]
set_load 0.331 [get_ports en_b0]
set_load 0.328 [get_ports en_b1]
set_load 0.026 [get_ports en_t0]
set_load 0.044 [get_ports en_t1]
set_load 0.033 [get_ports pd_b]
