* lna_bias bench 2: start-up from a supply ramp; on_ratio = supply current 2 us after the ramp ends
* over the operating point with the bias held on by .nodeset (architecture: Benches/startup)
* run (tt, 10 ns):  mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/bias_startup.sp
* other cases: sed the .lib corner, '.param vsup=', '.temp' and '.param tramp=' lines into the run folder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/lna_bias.spice
.param vsup=1.8
.param tramp=10n
.temp 27
.csparam tmeas={tramp+2u}
.csparam tstop={tramp+2.2u}
* supply ramp from 0; pd_b (from lna_ctrl, = !pd) follows vdd; op uses the dc value
Vdd vdd 0 dc {vsup} pwl(0 0 {tramp} {vsup})
Vpd pd 0 0
Vpdb pd_b 0 dc {vsup} pwl(0 0 {tramp} {vsup})
XB ig1 ifb iout vcas ibias pd pd_b vdd 0 lna_bias
XREP ig1 ig1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
XDFB ifb ifb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
XDOUT iout iout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058
Vhalf ibias 0 dc {vsup/2} pwl(0 0 {tramp} {vsup/2})
* the consumer decouples vcas
Cvcas vcas 0 2p
.nodeset v(xb.nb)=0.95 v(xb.vpb)=0.5 v(xb.y)=1.35 v(xb.vcn)=1.3 v(xb.vcnd)=0.65 v(xb.su)=0 v(xb.nx)=0.5 v(xb.ns)=0.11
.control
set num_threads=1
op
let idd_op = -i(vdd)
set idd_op_s = "$&idd_op"
let nb_op = v(xb.nb)
let idd_op_ua = idd_op*1e6
echo "idd_op_ua = $&idd_op_ua"
echo "nb_op = $&nb_op"
if nb_op < 0.5
  echo "ERROR: the operating point is not the bias-on one"
end
save i(vdd) v(xb.nb) v(xb.su) v(xb.vpb) @m.xb.xsp1.msky130_fd_pr__pfet_01v8[id] @m.xb.xsi.msky130_fd_pr__nfet_01v8[id] @m.xb.xsiy.msky130_fd_pr__nfet_01v8[id]
tran 1n $&tstop 0 2n uic
let t1 = tmeas - 20n
meas tran idd_on avg i(vdd) from=$&t1 to=$&tmeas
meas tran i_su_pullup avg @m.xb.xsp1.msky130_fd_pr__pfet_01v8[id] from=$&t1 to=$&tmeas
meas tran i_su_inj avg @m.xb.xsi.msky130_fd_pr__nfet_01v8[id] from=$&t1 to=$&tmeas
meas tran i_su_injy avg @m.xb.xsiy.msky130_fd_pr__nfet_01v8[id] from=$&t1 to=$&tmeas
meas tran su_end find v(xb.su) at=$&tmeas
let on_ratio = -idd_on/$idd_op_s
echo "on_ratio = $&on_ratio"
let idd_tran_ua = -idd_on*1e6
echo "idd_tran_ua = $&idd_tran_ua"
let i_startup = abs(i_su_pullup) + abs(i_su_inj) + abs(i_su_injy)
echo "i_startup_a = $&i_startup"
.endc
.end
