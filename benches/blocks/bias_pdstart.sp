* bias_pdstart: lna_bias starts when pd falls (power-down released), the supply steady
* run: signoff sim signoff/piano_tank.toml blk_bias_pdstart --corner ss_cold --samples 0 --schematic
* (--schematic: it reads lna_bias's devices by name, which the drawn block's extraction renumbers)
* Architecture (Modes): pd falling is a start-up like a supply ramp and must start the same way.
* pd is high (power-down) until tpd and falls in tfall; the transient starts from the power-down
* operating point (its own .op at time 0, pd high), so every branch starts off. lna_ctrl makes
* pd_b; the consumers are the real cells as in bias_startup. on_ratio = the bias block's supply
* current (Vddb) averaged over the 20 ns before tpd + tfall + 2 us, over the operating point with
* pd = 0 and the bias held on by .nodeset. Also prints the block's current in power-down.
.param vdd=1.8 band=0 process_index=0 tpd=100e-9 tfall=1e-9
.csparam t_pd1={tpd-1e-9}
.csparam t_meas={tpd+tfall+2e-6}
.csparam t_from={tpd+tfall+2e-6-20e-9}
.csparam t_stop={tpd+tfall+2.02e-6}
.include design/trim.spice
Vdd vdd 0 {vdd}
Vddb vddb vdd 0
Vpd pd 0 dc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tfall} 0)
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
save i(vddb) v(xb.nb) @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xb.xsp1.msky130_fd_pr__pfet_01v8[id]
tran 2n $&t_stop 0 2n
meas tran i_pd find i(vddb) at=$&t_pd1
meas tran i_on avg i(vddb) from=$&t_from to=$&t_meas
meas tran i_ref_end_a avg @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id] from=$&t_from to=$&t_meas
meas tran i_su_end_a avg @m.xb.xsp1.msky130_fd_pr__pfet_01v8[id] from=$&t_from to=$&t_meas
let on_ratio = -i_on/$i_op
let idd_pd_na = -i_pd*1e9
let i_ref_ua = i_ref_end_a*1e6
let i_startup_ua = abs(i_su_end_a)*1e6
echo "on_ratio = $&on_ratio"
echo "idd_pd_na = $&idd_pd_na"
echo "i_ref_ua = $&i_ref_ua"
echo "i_startup_ua = $&i_startup_ua"
.endc
.end
