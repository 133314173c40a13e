* bias_startup: lna_bias starts from a supply ramp, with nothing to help it (uic: every node at 0 V)
* run: signoff sim signoff/piano_tank.toml blk_bias_startup --corner ss_cold --samples 0 --schematic
* (--schematic: it reads lna_bias's devices by name, which the drawn block's extraction renumbers)
*      (tramp = 10 ns; the 100 us ramp: add --at tramp=1e-4)
* The supply ramps 0 -> vdd in tramp. lna_ctrl makes pd_b from pd = 0 as on chip; the consumers
* are the real cells (lna_input's replica with M1 and M2, lna_feedback's reference diode,
* lna_output's diode), their tank tied to vdd. on_ratio = the bias block's supply current
* (Vddb, lna_bias alone, its output currents included) averaged over the 20 ns before
* tramp + 2 us, over the same deck's operating point with the bias held on by .nodeset
* (architecture: Benches, startup). A bias stuck off reads about 0. Also prints the reference
* current at the end and the start-up branch's current once on (the injector must be off).
.param vdd=1.8 tramp=1e-8 band=0 process_index=0
.csparam t_meas={tramp+2e-6}
.csparam t_from={tramp+2e-6-20e-9}
.csparam t_stop={tramp+2.02e-6}
.include design/trim.spice
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vddb vddb vdd 0
Vpd pd 0 0
Xctrl band trim0 trim1 pd sw en_b0 en_b1 en_t0 en_t1 pd_b vdd 0 lna_ctrl
Eband band 0 vdd 0 {band}
Etrim0 trim0 0 vdd 0 {trim0_code}
Etrim1 trim1 0 vdd 0 {trim1_code}
XB i_g1 i_fb i_out vcas ibias pd pd_b vddb 0 lna_bias
Ehalf ibias 0 vdd 0 0.5
XIN rfin g1 g1m vdd vcas i_g1 0 lna_input
Rg1 g1 g1m 1.5
Rrf rfin 0 50
XFB vdd g1 i_fb en_b0 en_b1 en_t0 en_t1 vdd 0 lna_feedback
XOUT vdd out i_out vdd 0 lna_output
.nodeset v(xb.nb)=0.95 v(xb.vpb)=0.6 v(xb.y)=1.4 v(xb.vcn)=1.2 v(xb.vcnd)=0.6 v(xb.su)=0 v(xb.nx)=0.4 v(xb.ns)=0.1
.control
set num_threads=1
op
let i_op = -i(vddb)
set i_op = "$&i_op"
let i_ref_op_ua = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "i_ref_op_ua = $&i_ref_op_ua"
save i(vddb) v(xb.nb) @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xb.xsp1.msky130_fd_pr__pfet_01v8[id]
tran 2n $&t_stop 0 2n uic
meas tran i_on avg i(vddb) from=$&t_from to=$&t_meas
meas tran i_ref_end_a avg @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id] from=$&t_from to=$&t_meas
meas tran i_su_end_a avg @m.xb.xsp1.msky130_fd_pr__pfet_01v8[id] from=$&t_from to=$&t_meas
let on_ratio = -i_on/$i_op
let i_ref_ua = i_ref_end_a*1e6
let i_startup_ua = abs(i_su_end_a)*1e6
echo "on_ratio = $&on_ratio"
echo "i_ref_ua = $&i_ref_ua"
echo "i_startup_ua = $&i_startup_ua"
.endc
.end
