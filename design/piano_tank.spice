* piano_tank: dual-band (1.85 / 2.45 GHz) inductorless-input LNA, top level (hand-written).
* Ports: rfin out band trim0 trim1 pd ibias vdd vss. The leaf cells are the netlists beside this
* file (xschem's, and lna_ctrl's from the flow); the parasitic estimates of the floorplan are written here as such.
* lna_cmos's losses, which can't be drawn (cmos_loss, beside this file; a path relative to this
* file, which signoff and a bare ngspice both read)
.include cmos_loss.spice
.subckt piano_tank rfin out band trim0 trim1 pd ibias vdd vss
* control decode: sw = en_b0 = pd_b & !band, en_b1 = pd_b & band, en_t* = pd_b & trim*; the
* OpenROAD flow's routed netlist of rtl/lna_ctrl.sv on the kit's cells, typed out in SPICE
Xctrl band trim0 trim1 pd sw en_b0 en_b1 en_t0 en_t1 pd_b vdd vss lna_ctrl
* constant-gm bias: currents to each block's own diode, vcas as a voltage
Xbias i_g1 i_fb i_out vcas ibias pd pd_b vdd vss lna_bias
* the drawn core: the cascoded input stage, its replica and Cin; the active shunt feedback (follower,
* Rf + Cc to g1, band and trim sinks); the switched bank, Rq and the supply decoupling. g1 is the
* node of Cin, Rb and Cc, g1m M1's gate. vdd_tank is the core's rail on its decoupling, behind
* Rdec from vdd: the coil returns there, so the tank's current closes on chip.
Xcore rfin g1 g1m tank vcas i_g1 i_fb en_b0 en_b1 en_t0 en_t1 sw vdd vdd_tank vss lna_core
* Rg1: M1's distributed gate resistance, which neither the kit's model (no gate resistance) nor a
* capacitance-only extraction holds, from the drawn geometry (make layout solves the network and
* logs it): 64 fingers of 2.5/0.15 um poly contacted at both ends, 48.2 ohm/sq x 16.7 sq / 12 =
* 66.9 ohm each plus two licons, stem and mcon at each end; then the straps, vias and g1m lines
* along M1's row with the four-finger replica inside it: 2.63 ohm (licons 0.70, poly 1.05, stems
* 0.32, mcon 0.07, straps, vias and g1m lines 0.49).
Rg1 g1 g1p 2.63
* Vg1m: 0 V in series with Rg1, where the loop bench breaks the shunt-feedback loop (Tian's method)
Vg1m g1p g1m dc 0
* the tank's fixed capacitance, drawn (lna_cmos: Cmos, its port at the gate cg), behind the losses
* that no netlist of the drawn cell holds (cmos_loss: Rcg, the channel's, at each corner's own value,
* and Rpo, the drawn gate's; ideal resistors, beside the cell as Rg1 is; design review F26)
Xcmos_loss tank cg_cmos cmos_loss
Xcmos cg_cmos vss lna_cmos
* lumped coil, outside the core, beside it, from the core's rail vdd_tank to tank
Xcoil vdd_tank tank coil
* output follower into the mixer
Xout tank out i_out vdd vss lna_output
* Wire loads between the blocks, from the floorplan of the whole amplifier (layout/floorplan.py,
* make floorplan): every block's drawn GDS placed (the core at 0 0; lna_bias left of it, mirrored,
* level with i_g1; lna_cmos and lna_output on the tank bus above the core either side of its tank
* port; lna_ctrl beside the enables; the coil's port 100 um above the tank port), each wire's
* length along its planned path x 0.1 fF/um (architecture: Wire loads on schematics). The drawn
* blocks' own wires are in their extractions. Between the markers: make floorplan's
* build/floorplan/wires.spice as written (tests/test_floorplan.py holds them equal).
* floorplan wires: begin
* the core's tank port to the coil's, 5 um of metal4: 100 um
Cw_tank_coil tank vss 10f
* the tank bus to lna_output's gate: 26 um
Cw_tank_out tank vss 3f
* the tank bus to lna_cmos's gate: 46 um
Cw_tank_cmos tank vss 5f
* lna_bias to the core's replica: 11 um
Cw_i_g1 i_g1 vss 1f
* lna_bias to the core's cascode gate: 84 um
Cw_vcas vcas vss 8f
* lna_bias over the core's top edge to its right edge (the feedback's reference): 422 um
Cw_i_fb i_fb vss 42f
* lna_bias to lna_output's sink diode: 231 um
Cw_i_out i_out vss 23f
* lna_ctrl round the core's right side to the band switch's gate at its bottom edge: 580 um
Cw_sw sw vss 58f
* lna_ctrl to the core: 68 um
Cw_en_b0 en_b0 vss 7f
* lna_ctrl to the core: 42 um
Cw_en_b1 en_b1 vss 4f
* lna_ctrl to the core: 77 um
Cw_en_t0 en_t0 vss 8f
* lna_ctrl to the core: 75 um
Cw_en_t1 en_t1 vss 8f
* lna_ctrl along the core's top edge to lna_bias's pd gates: 249 um
Cw_pd_b pd_b vss 25f
* the pd pin at lna_ctrl to lna_bias's pd gates: 250 um
Cw_pd pd vss 25f
* the output to the mixer's input, outside the IP: 200 um, planned
Cw_out out vss 20f
* the bias monitor to its pad, outside the IP: 100 um, planned
Cw_ibias ibias vss 10f
* floorplan wires: end
.ends piano_tank
