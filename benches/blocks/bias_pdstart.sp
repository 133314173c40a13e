* lna_bias bench 2b: start-up from power-down release (pd falls 1 -> 0 with vdd steady);
* on_ratio = supply current 2 us after pd falls over the operating point (pd = 0) with the bias held on by .nodeset
* run (tt):  mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/bias_pdstart.sp
* other cases: sed the .lib corner, '.param vsup=' and '.temp' lines into the run folder
* (tramp here is the pd fall time; the transient starts from the power-down operating point)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/lna_bias.spice
.param vsup=1.8
.param tramp=1n
.param tpd=100n
.temp 27
.csparam tmeas={tpd+tramp+2u}
.csparam tpd1={tpd-1n}
.csparam tstop={tpd+tramp+2.2u}
* vdd steady; pd high (power-down) until tpd, then falls; the .op uses the dc values (pd = 0)
Vdd vdd 0 {vsup}
Vpd pd 0 dc 0 pwl(0 {vsup} {tpd} {vsup} {tpd+tramp} 0)
Vpdb pd_b 0 dc {vsup} pwl(0 0 {tpd} 0 {tpd+tramp} {vsup})
XB ig1 ifb iout vcas ibias pd pd_b vdd 0 lna_bias
XREP ig1 ig1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
XDFB ifb ifb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
XDOUT iout iout 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058
Vhalf ibias 0 {vsup/2}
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
tran 1n $&tstop 0 2n
meas tran idd_pd find i(vdd) at=$&tpd1
meas tran nb_pd find v(xb.nb) at=$&tpd1
let idd_pd_na = -idd_pd*1e9
echo "idd_pd_na = $&idd_pd_na"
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
