* bias_op: lna_bias at one corner, its outputs loaded by the blocks that use them
* run: signoff sim signoff/piano_tank.toml blk_bias_op --corner tt --samples 0 --schematic
* (--schematic: it reads lna_bias's devices by name, which the drawn block's extraction renumbers)
* (any corner of signoff/piano_tank.toml or signoff/crossings.toml; the corner sets supply and
* temperature). The consumers are the real cells: i_g1 into lna_input's replica Mrep (M1 and M2
* with the tank at vdd), i_fb into lna_feedback's reference diode (band 0, trim code from the trim
* table), i_out into lna_output's diode Md, ibias into vdd/2 as at the pin, vcas onto M2's gates
* and Cvcas. lna_bias has a supply of its own (Vddb) so that its current is read apart.
* Prints: the reference current and the four output currents, the constant-gm product
* gm_ref * R_s, vcas and the replica stack's node vx, each output pfet's Vds - Vdsat (compliance;
* the vcas source may sit below its Vdsat where vcas clips near vdd), the K side's margins, the
* start-up node and the block's own current.
.param vdd=1.8 band=0 process_index=0
.include design/trim.spice
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
XB i_g1b i_fbb i_outb vcas ibias pd pd_b vddb 0 lna_bias
* current sense, 0 V each
Vsg1 i_g1b i_g1 0
Vsfb i_fbb i_fb 0
Vsout i_outb i_out 0
Ehalf ibias 0 vdd 0 0.5
* consumers: lna_input with its tank at vdd and g1 joined to g1m (Rg1 of the top level)
XIN rfin g1 g1m vdd vcas i_g1 0 lna_input
Rg1 g1 g1m 1.5
Rrf rfin 0 50
Eb0 en_b0 0 vdd 0 {1-band}
Eb1 en_b1 0 vdd 0 {band}
Et0 en_t0 0 vdd 0 {trim0_code}
Et1 en_t1 0 vdd 0 {trim1_code}
XFB vdd g1 i_fb en_b0 en_b1 en_t0 en_t1 vdd 0 lna_feedback
XOUT vdd out i_out vdd 0 lna_output
* the bias's on state, to help the operating point (the start-up leaves no other state)
.nodeset v(xb.nb)=0.95 v(xb.vpb)=0.6 v(xb.y)=1.4 v(xb.vcn)=1.2 v(xb.vcnd)=0.6 v(xb.su)=0 v(xb.nx)=0.4 v(xb.ns)=0.1
.control
set num_threads=1
op
let i_ref_ua = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let i_g1_ua = i(vsg1)*1e6
let i_fb_ua = i(vsfb)*1e6
let i_out_ua = i(vsout)*1e6
let ibias_ua = i(ehalf)*1e6
let idd_bias_ua = -i(vddb)*1e6
let idd_own_ua = idd_bias_ua - i_g1_ua - i_fb_ua - i_out_ua - ibias_ua
let gm_ref_ms = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[gm]*1e3
let r_s_ohm = v(xb.ns)/(@m.xb.xmn2a.msky130_fd_pr__nfet_01v8[id]+@m.xb.xmn2b.msky130_fd_pr__nfet_01v8[id]+@m.xb.xmn2c.msky130_fd_pr__nfet_01v8[id]+@m.xb.xmn2d.msky130_fd_pr__nfet_01v8[id])
let gm_r = gm_ref_ms*r_s_ohm/1e3
let vcas_v = v(vcas)
let vx_v = v(xb.vx)
let vcn_v = v(xb.vcn)
let nx_v = v(xb.nx)
let su_v = v(xb.su)
let pg_margin_v = @m.xb.xpg1.msky130_fd_pr__pfet_01v8[vds]-@m.xb.xpg1.msky130_fd_pr__pfet_01v8[vdsat]
let pf_margin_v = @m.xb.xpf1.msky130_fd_pr__pfet_01v8[vds]-@m.xb.xpf1.msky130_fd_pr__pfet_01v8[vdsat]
let po_margin_v = @m.xb.xpo1.msky130_fd_pr__pfet_01v8[vds]-@m.xb.xpo1.msky130_fd_pr__pfet_01v8[vdsat]
let pi_margin_v = @m.xb.xpi1.msky130_fd_pr__pfet_01v8[vds]-@m.xb.xpi1.msky130_fd_pr__pfet_01v8[vdsat]
let pa_margin_v = @m.xb.xpa1.msky130_fd_pr__pfet_01v8[vds]-@m.xb.xpa1.msky130_fd_pr__pfet_01v8[vdsat]
let pb_margin_v = @m.xb.xpb1.msky130_fd_pr__pfet_01v8[vds]-@m.xb.xpb1.msky130_fd_pr__pfet_01v8[vdsat]
let pc_margin_v = @m.xb.xpc1.msky130_fd_pr__pfet_01v8[vds]-@m.xb.xpc1.msky130_fd_pr__pfet_01v8[vdsat]
let mn2_margin_v = @m.xb.xmn2a.msky130_fd_pr__nfet_01v8[vds]-@m.xb.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
let mc2_margin_v = @m.xb.xmc2.msky130_fd_pr__nfet_01v8[vds]-@m.xb.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
echo "i_ref_ua = $&i_ref_ua"
echo "i_g1_ua = $&i_g1_ua"
echo "i_fb_ua = $&i_fb_ua"
echo "i_out_ua = $&i_out_ua"
echo "ibias_ua = $&ibias_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_own_ua = $&idd_own_ua"
echo "gm_ref_ms = $&gm_ref_ms"
echo "r_s_ohm = $&r_s_ohm"
echo "gm_r = $&gm_r"
echo "vcas_v = $&vcas_v"
echo "vx_v = $&vx_v"
echo "vcn_v = $&vcn_v"
echo "nx_v = $&nx_v"
echo "su_v = $&su_v"
echo "pg_margin_v = $&pg_margin_v"
echo "pf_margin_v = $&pf_margin_v"
echo "po_margin_v = $&po_margin_v"
echo "pi_margin_v = $&pi_margin_v"
echo "pa_margin_v = $&pa_margin_v"
echo "pb_margin_v = $&pb_margin_v"
echo "pc_margin_v = $&pc_margin_v"
echo "mn2_margin_v = $&mn2_margin_v"
echo "mc2_margin_v = $&mc2_margin_v"
.endc
.end
