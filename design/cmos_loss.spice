* cmos_loss: the losses of the tank's MOS capacitor that no netlist of the drawn lna_cmos holds
* (hand-written; architecture: Beyond the specification, the rest of the amplifier drawn; design
* review F26). Both are ideal resistors, which LVS refuses in a drawn cell, so they sit here, between
* the tank and lna_cmos's gate port cg, in the top level (design/piano_tank.spice, as Rg1 is) and
* in every bench that instantiates lna_cmos; the cmos rows check them (benches/cmos.sp).
.subckt cmos_loss tank cg
* Rcg: the channel's loss that the quasi-static model hides: R_ch/12 (a line grounded at both
* ends), R_ch = 572 ohm V x L/W / Vgs in tt at 27 C, scaled by the corner's tox and u0 in the kit;
* tc1, tc2 fit (T/300 K)^1.33 from -40 to 105 C (a value written with temper would make no noise)
Rcg tank cgp '572 * (1 / 71.8) / vdd * (sw_tox_lv_corner / 4.148e-9) / sw_u0_sky130_fd_pr__nfet_01v8' tc1=4.42e-3 tc2=2.41e-6
* Rpo: the drawn gate's resistance (the kit's model has none, rgatemod = 0; the extraction is
* capacitance only), from layout/lna_cmos.tcl's geometry and the kit's Magic extraction values
* (make logs it): each of the 40 fingers fed at both ends, its poly R/12 = 48.2 x 1.795 / 12 = 7.21
* ohm, each end 42.8 ohm (stem 9.16: 0.19 um of poly to the pad's cuts; cuts 33.7: the pad's two
* licons and mcons beside a bar row of 3.7 more per finger, 0.37 um of poly further out), so
* 28.6 ohm a finger and 0.715 ohm for 40; the five metal1 straps fed from the left vertical (the
* port) 0.110 ohm and that vertical 0.123 ohm
Rpo cgp cg 0.95
.ends cmos_loss
