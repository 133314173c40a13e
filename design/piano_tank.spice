* piano_tank: dual-band (1.85 / 2.45 GHz) inductorless-input LNA, top level (hand-written).
* Blocks and ports as the architecture's tables; the leaf cells are the xschem netlists beside
* this file. Ports: rfin out band trim0 trim1 pd ibias vdd vss.
.subckt piano_tank rfin out band trim0 trim1 pd ibias vdd vss
* control decode: sw = en_b0 = pd_b & !band, en_b1 = pd_b & band, en_t* = pd_b & trim*
Xctrl band trim0 trim1 pd sw en_b0 en_b1 en_t0 en_t1 pd_b vdd vss lna_ctrl
* constant-gm bias: currents to each block's own diode, vcas as a voltage
Xbias i_g1 i_fb i_out vcas ibias pd pd_b vdd vss lna_bias
* cascoded common-source input, its replica and Cin
Xin rfin g1 tank vcas i_g1 vss lna_input
* active shunt feedback: follower, Rf + Cc to g1, band and trim sinks
Xfb tank g1 i_fb en_b0 en_b1 en_t0 en_t1 vdd vss lna_feedback
* tank: lumped coil (outside the drawn core), switched MIM bank, Cmos, Rq
Xcoil vdd tank coil
Xtank tank sw vdd vss lna_tank
* output follower into the mixer
Xout tank out i_out vdd vss lna_output
.ends piano_tank
