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
* node of Cin, Rb and Cc, g1m M1's gate.
Xcore rfin g1 g1m tank vcas i_g1 i_fb en_b0 en_b1 en_t0 en_t1 sw vdd vss lna_core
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
* lumped coil, outside the core, beside it
Xcoil vdd tank coil
* output follower into the mixer
Xout tank out i_out vdd vss lna_output
* wire loads of the floorplan: the core's tank port to the coil beside it (100 um of 5 um wide
* metal4, 10 fF) and to the output follower (50 um, 5 fF)
Cw_tank_coil tank vss 10f
Cw_tank_out tank vss 5f
* wire loads of the floorplan between lna_ctrl and its loads: about 150 um of metal2-metal3 at
* 0.1 fF/um to the core's switch and sink gates and to the bias block's pd gates, 15 fF each, as
* the control's SDC gives its outputs (its own routes are in its typed-out netlist)
Cw_ctrl_sw sw vss 15f
Cw_ctrl_en_b0 en_b0 vss 15f
Cw_ctrl_en_b1 en_b1 vss 15f
Cw_ctrl_en_t0 en_t0 vss 15f
Cw_ctrl_en_t1 en_t1 vss 15f
Cw_ctrl_pd_b pd_b vss 15f
.ends piano_tank
