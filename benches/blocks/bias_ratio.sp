* bias_ratio: lna_bias alone (signoff/lna_bias.toml, row bias_ratio): its four output currents
* against PA1's, which the mirror array sets at i_g1 : i_fb : i_out : ibias = 11 : 2 : 2 : 1
* (architecture: Beyond the specification, lna_bias; design review F25).
* run: signoff sim signoff/lna_bias.toml bias_ratio --corner tt (the extraction; --schematic for
*      design/lna_bias.spice)
* Outputs: each held at the voltage its real load gives it on chip, by process (the corner's
*   process_index), from blk_bias_op of signoff/piano_tank.toml (the whole amplifier's loads:
*   i_g1 into lna_input's replica, i_fb into lna_feedback's reference diode, i_out into
*   lna_output's diode), at tt, ss_hot and ff_cold: i_g1 0.958 / 0.982 / 0.932 V, i_fb
*   0.973 / 0.988 / 0.959 V, i_out 0.964 / 0.984 / 0.944 V; ibias into vdd/2 as at the pin; vcas
*   open (M2's gates and Cvcas draw no DC current).
* PA1's current: the extraction renumbers the devices, so PA1 itself can't be probed. Its drain
*   nb feeds only the diode MN1 and ND1's drain (pd low: off) besides gates, so PA1's current is
*   read as the current of a copy of MN1 and of ND1 held at the block's own nb (v(xb.nb), a net
*   the layout labels). The copies are written as Magic's extraction writes the drawn devices
*   (w, l and junctions, no nrd/nrs), since the row judges the extraction: written as the
*   schematic writes MN1 (nrd = nrs = 0.29/W squares) the copy reads 0.6 % less at the same nb
*   (55.44 against 55.77 uA at tt), which showed as a +0.4 % ratio error of every output
*   (notes/lna_bias-ratio-bench-copy.md). On the schematic (--schematic) the same 0.6 % shows the
*   other way: its errors read about 0.6 % more negative than the mirror's own. The row runs
*   without mismatch samples, so the copy carries MN1's current (a slip that changes MN1 shows
*   as a ratio error too).
* Prints: ratio_error_pct = the worst |I_k / (n_k I_PA1) - 1| over the four outputs, in %, and
*   each output's own error (err_*_pct, signed); the currents; i_g1 against its constant-gm
*   value: i_g1_cgm_ua, the current that the constant-gm loop solved on the schematic gives i_g1
*   at this corner with the same loads (this bench with --schematic: 617.1 / 599.9 / 626.7 uA),
*   and i_g1_vs_cgm_pct, the drawn block's i_g1 against it; v_nb, the reference diode's voltage.
.param vdd=1.8 process_index=0
.param v_ig1={process_index == 0 ? 0.958 : process_index == 1 ? 0.982 : 0.932}
.param v_ifb={process_index == 0 ? 0.973 : process_index == 1 ? 0.988 : 0.959}
.param v_iout={process_index == 0 ? 0.964 : process_index == 1 ? 0.984 : 0.944}
.param i_g1_cgm={process_index == 0 ? 617.1 : process_index == 1 ? 599.9 : 626.7}
.csparam i_g1_cgm={i_g1_cgm}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
XB i_g1 i_fb i_out vcas ibias pd pd_b vdd 0 lna_bias
* the outputs' loads, each a 0 V-referred source at its load's voltage (its current is the output's)
Vg1 i_g1 0 {v_ig1}
Vfb i_fb 0 {v_ifb}
Vout i_out 0 {v_iout}
Vib ibias 0 {vdd/2}
* PA1's current: copies of MN1 and ND1 at the block's nb, as the extraction writes them
Enb nbc 0 xb.nb 0 1
Vsmn nbc nbm 0
Vsnd nbc nbd 0
XMN1c nbm nbm 0 0 sky130_fd_pr__nfet_01v8 w=5.7 l=0.9 ad=1.653 pd=11.98 as=1.653 ps=11.98
XND1c nbd 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
* the bias's on state, to help the operating point (the start-up leaves no other state)
.nodeset v(xb.nb)=0.95 v(xb.vpb)=0.6 v(xb.y)=1.4 v(xb.vcn)=1.2 v(xb.vcnd)=0.6 v(xb.su)=0 v(xb.nx)=0.4 v(xb.ns)=0.1
.control
set num_threads=1
op
let i_pa1 = i(vsmn) + i(vsnd)
let i_ref_ua = i_pa1*1e6
let i_g1_ua = i(vg1)*1e6
let i_fb_ua = i(vfb)*1e6
let i_out_ua = i(vout)*1e6
let ibias_ua = i(vib)*1e6
let err_g1_pct = (i(vg1)/(11*i_pa1) - 1)*100
let err_fb_pct = (i(vfb)/(2*i_pa1) - 1)*100
let err_out_pct = (i(vout)/(2*i_pa1) - 1)*100
let err_ibias_pct = (i(vib)/i_pa1 - 1)*100
let errs = unitvec(4)
let errs[0] = abs(err_g1_pct)
let errs[1] = abs(err_fb_pct)
let errs[2] = abs(err_out_pct)
let errs[3] = abs(err_ibias_pct)
let ratio_error_pct = vecmax(errs)
let i_g1_cgm_ua = $&i_g1_cgm
let i_g1_vs_cgm_pct = (i_g1_ua/i_g1_cgm_ua - 1)*100
let v_nb = v(xb.nb)
echo "ratio_error_pct = $&ratio_error_pct"
echo "err_g1_pct = $&err_g1_pct"
echo "err_fb_pct = $&err_fb_pct"
echo "err_out_pct = $&err_out_pct"
echo "err_ibias_pct = $&err_ibias_pct"
echo "i_ref_ua = $&i_ref_ua"
echo "i_g1_ua = $&i_g1_ua"
echo "i_fb_ua = $&i_fb_ua"
echo "i_out_ua = $&i_out_ua"
echo "ibias_ua = $&ibias_ua"
echo "i_g1_cgm_ua = $&i_g1_cgm_ua"
echo "i_g1_vs_cgm_pct = $&i_g1_vs_cgm_pct"
echo "v_nb = $&v_nb"
.endc
.end
