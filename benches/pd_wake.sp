* pd_wake: the amplifier starts when pd falls, the supply steady (architecture: Modes)
* pd falling is a start-up like a supply ramp and must start the same way at every corner.
* on_ratio = the supply current averaged over the 20 ns before pd's release + 2 us, over the same
* deck's operating point with pd low and the bias held on by .nodeset (the start-up row's
* figure). The transient starts from the operating point with pd high (every branch off) and
* releases pd at 1 us. Also printed: the supply current in power-down just before the release.
.param band=0
.csparam t_pd1={0.99e-6}
.csparam t_from={1.001e-6+2e-6-20e-9}
.csparam t_meas={1.001e-6+2e-6}
.csparam t_stop={1.001e-6+2.02e-6}
.include design/piano_tank.spice
.include benches/fixture.inc
.include benches/mixer_load.inc
.param pd_release=1e-6
Vvdd vdd_pcb 0 {vdd}
Vsrc src vss dc 0
Rsrc src rfin 50
* The beta multiplier's on state (lna_bias at tt), for the operating point only.
.nodeset v(xdut.xbias.nb)=0.95 v(xdut.xbias.vpb)=0.5 v(xdut.xbias.y)=1.35 v(xdut.xbias.vcn)=1.3
+ v(xdut.xbias.vcnd)=0.65 v(xdut.xbias.su)=0 v(xdut.xbias.nx)=0.5 v(xdut.xbias.ns)=0.11
.control
op
let i_op = -i(Vvdd)
set i_op = $&i_op
alterparam pd=1
reset
tran 2n $&t_stop 0 10n
meas tran i_pd find i(Vvdd) at=$&t_pd1
meas tran i_on avg i(Vvdd) from=$&t_from to=$&t_meas
let on_ratio = -i_on / $i_op
let idd_pd_ua = -i_pd * 1e6
echo "on_ratio = $&on_ratio"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
