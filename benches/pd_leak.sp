* pd_leak: the IP's own supply current in power-down (architecture: Modes; design review F18)
* pd is high (pd=1: the fixture ties it to the chip's vdd) while vdd ramps 0 -> vdd in 10 ns, so
* a bias that latches on at power-up still shows; the transient starts from 0 V (uic) and runs
* 6 us. With its sink off, Mo (gate at vdd through the coil) keeps charging the bench's 100 pF DC
* block by subthreshold current for microseconds, and ibias sources into the bench's vdd/2: those
* currents are the bench's, not the IP's. leak_ua = the vdd pin's current less what leaves
* through out (into the DC block) and ibias, averaged over the last 1 us (5-6 us), in uA; also
* printed: the vdd pin's current, the two bench currents, and out_v, where out rests at 6 us (Mo,
* its sink off, is a source follower with no current: out sits near vdd - Vt and creeps up).
.param band=0
.include design/piano_tank.spice
.include benches/fixture.inc
.include benches/mixer_load.inc
.param pd=1
Vvdd vdd_pcb 0 pwl(0 0 10n {vdd})
Vsrc src vss dc 0
Rsrc src rfin 50
.save i(Vvdd) i(Eibias) @cblk[i] v(out)
.control
tran 2n 6u 0 10n uic
meas tran i_vdd avg i(Vvdd) from=5u to=6u
meas tran i_ibias avg i(Eibias) from=5u to=6u
meas tran i_out avg @cblk[i] from=5u to=6u
meas tran out_v find v(out) at=6u
let leak_ua = (-i_vdd - i_out - i_ibias) * 1e6
let vdd_ua = -i_vdd * 1e6
let out_ua = i_out * 1e6
let ibias_ua = i_ibias * 1e6
echo "leak_ua = $&leak_ua"
echo "vdd_ua = $&vdd_ua"
echo "out_ua = $&out_ua"
echo "ibias_ua = $&ibias_ua"
echo "out_v = $&out_v"
.endc
.end
