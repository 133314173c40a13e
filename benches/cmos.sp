* cmos: the tank's MOS capacitor against its distributed channel (second review of the plan,
* case 1; rows of the project's own). The kit's MOS model is quasi-static, so Cmos shows no channel
* resistance in AC; design/cmos_loss.spice carries it as Rcg, with the drawn gate's Rpo, between
* tank and lna_cmos's gate port cg, at each corner's own value (design review F26). The deck reads
* only what survives extraction (signoff renumbers the cell's devices): its own nets tank and cg,
* and a kit device of its own:
*   R_ch  the channel's resistance at Vds = 0, 1/gds of Mch, a kit nfet_01v8 of Cmos's drawn
*         geometry (40 fingers of 1.795 x 1 um, as design/lna_cmos.spice: change both together)
*         beside the cell, gate at vdd, source, drain and body at 0: only the intrinsic device
*         has it
*   C     the cell's capacitance at its gate port cg at 2.45 GHz, Im(Y)/w: the kit model's cgg
*         with its overlaps and, extracted, the drawn gate's wiring; a little more than the
*         channel's own, so c_kept_pct errs low
*   Rcg + Rpo  as the simulator has them at this temperature (a resistor's reported value is its
*         nominal one, before tc1 and tc2): the real part of v(tank) - v(cg) over the branch's
*         current
* With the gate at vdd as in the tank. benches/post.py cmos then prints:
*   c_kept_pct  what is left of that capacitance at 2.45 GHz once the channel is a uniform RC
*               line with both ends grounded: Y = jwC tanh(k/2)/(k/2), k = sqrt(jw R_ch C)
*   rcg_cover   Rcg + Rpo over R_ch/12, the lumped equivalent of that line: at least 1 where Rcg
*               holds the channel's loss at this corner (the drawn gate's Rpo adds on top)
.include design/cmos_loss.spice
Vvdd vdd 0 {vdd}
Vtank tank 0 dc {vdd} ac 1
Xloss tank cg cmos_loss
Xcmos cg 0 lna_cmos
* Mch: the intrinsic channel, alone on its own gate
Vgch gch 0 {vdd}
XMch 0 gch 0 0 sky130_fd_pr__nfet_01v8 L=1 W=71.8 nf=40
.control
op
let gds = @m.xmch.msky130_fd_pr__nfet_01v8[gds]
echo "cmos_gds_s = $&gds" > cmos.txt
ac lin 1 2.45e9 2.45e9
let ibr = -i(vtank)
let c = imag(ibr/v(cg))/(2*pi*2.45e9)
let rcg = real((v(tank) - v(cg))/ibr)
echo "cmos_c_f = $&c" >> cmos.txt
echo "cmos_rcg_ohm = $&rcg" >> cmos.txt
.endc
.end
