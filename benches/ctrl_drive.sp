* ctrl_drive: lna_ctrl's outputs into their real loads, on the whole amplifier (architecture:
* Control logic and power-down; design review F20). The flow's typed-out netlist drives the band
* switch's gate (sw), the feedback sinks' switch gates (en_b0, en_b1, en_t0, en_t1) in the drawn
* core and the bias block's pd gates (pd_b), each probed at the net that the top level ties to
* the core's or the bias block's pin.
* band, trim0, trim1 and pd step in turn, each from the chip's vss to its vdd in 100 ps (about
* the edge of the SDC's buf_1 driver into the block's input buffer): the fixture's ideal sources
* for band and the trim code are fixed by parameters, so this deck feeds the chip as
* benches/fixture.inc does (bond wires of 1 nH and 0.1 ohm in vdd and vss, the mixer load) with
* stepped sources in their place (each pwl ends on a flat point at 1 s: a B source's pwl goes on
* along its last slope). The operating point holds the bias on (.nodeset, as pd_wake).
*   5 ns band up: sw, en_b0 fall, en_b1 rises     35 ns band down: sw, en_b0 rise, en_b1 falls
*  15 ns trim0 up: en_t0 rises                    45 ns trim0 down: en_t0 falls
*  25 ns trim1 up: en_t1 rises                    55 ns pd up: pd_b, sw, en_b0, en_t1 fall
*                                                 65 ns pd down: pd_b, sw, en_b0, en_t1 rise
* Prints each delay from the input's 50 % to the output's 10 % (falling) or 90 % (rising) of the
* supply, in ns, and delay_worst_ns; and each output's distance from its rail (mV, to the chip's
* vdd when high, to its vss when low) at 4.9 ns and 9.9 ns after the 25, 45, 55 and 65 ns steps:
* level_high_mv and level_low_mv are the worst over the outputs and the five settled states.
* Run: signoff sim signoff/piano_tank.toml ctrl_drive --corner ss_hot --samples 0
.param band=0
.csparam v10={0.1*vdd}
.csparam v50={0.5*vdd}
.csparam v90={0.9*vdd}
.include design/piano_tank.spice
.include benches/mixer_load.inc
Vvdd vdd_pcb 0 {vdd}
Lbvdd vdd_pcb vdd_bw 1n
Rbvdd vdd_bw vdd 0.1
Lbvss vss vss_bw 1n
Rbvss vss_bw 0 0.1
* the control inputs as the chip's own levels: 0 at its vss, 1 at its vdd
Bband band vss v = v(vdd, vss) * pwl(time, 0, 0, 5n, 0, 5.1n, 1, 35n, 1, 35.1n, 0, 1, 0)
Btrim0 trim0 vss v = v(vdd, vss) * pwl(time, 0, 0, 15n, 0, 15.1n, 1, 45n, 1, 45.1n, 0, 1, 0)
Btrim1 trim1 vss v = v(vdd, vss) * pwl(time, 0, 0, 25n, 0, 25.1n, 1, 1, 1)
Bpd pd vss v = v(vdd, vss) * pwl(time, 0, 0, 55n, 0, 55.1n, 1, 65n, 1, 65.1n, 0, 1, 0)
Eibias ibias vss vdd vss 0.5
Vsrc src vss dc 0
Rsrc src rfin 50
Xdut rfin out band trim0 trim1 pd ibias vdd vss piano_tank
* The beta multiplier's on state (lna_bias at tt), for the operating point only.
.nodeset v(xdut.xbias.nb)=0.95 v(xdut.xbias.vpb)=0.5 v(xdut.xbias.y)=1.35 v(xdut.xbias.vcn)=1.3
+ v(xdut.xbias.vcnd)=0.65 v(xdut.xbias.su)=0 v(xdut.xbias.nx)=0.5 v(xdut.xbias.ns)=0.11
.control
save v(band) v(trim0) v(trim1) v(pd) v(vdd) v(vss) v(xdut.sw) v(xdut.en_b0) v(xdut.en_b1)
+ v(xdut.en_t0) v(xdut.en_t1) v(xdut.pd_b)
tran 5p 75n 0 5p
let vv = v(vdd) - v(vss)
let sw = v(xdut.sw) - v(vss)
let en_b0 = v(xdut.en_b0) - v(vss)
let en_b1 = v(xdut.en_b1) - v(vss)
let en_t0 = v(xdut.en_t0) - v(vss)
let en_t1 = v(xdut.en_t1) - v(vss)
let pd_b = v(xdut.pd_b) - v(vss)
let inb = v(band) - v(vss)
let in0 = v(trim0) - v(vss)
let in1 = v(trim1) - v(vss)
let inpd = v(pd) - v(vss)
* band up (5 ns) and down (35 ns)
meas tran d01 TRIG inb VAL=$&v50 RISE=1 TARG sw VAL=$&v10 FALL=1
meas tran d02 TRIG inb VAL=$&v50 RISE=1 TARG en_b0 VAL=$&v10 FALL=1
meas tran d03 TRIG inb VAL=$&v50 RISE=1 TARG en_b1 VAL=$&v90 RISE=1
meas tran d04 TRIG inb VAL=$&v50 FALL=1 TARG sw VAL=$&v90 RISE=1
meas tran d05 TRIG inb VAL=$&v50 FALL=1 TARG en_b0 VAL=$&v90 RISE=1
meas tran d06 TRIG inb VAL=$&v50 FALL=1 TARG en_b1 VAL=$&v10 FALL=1
* trim0 up (15 ns) and down (45 ns), trim1 up (25 ns)
meas tran d07 TRIG in0 VAL=$&v50 RISE=1 TARG en_t0 VAL=$&v90 RISE=1
meas tran d08 TRIG in0 VAL=$&v50 FALL=1 TARG en_t0 VAL=$&v10 FALL=1
meas tran d09 TRIG in1 VAL=$&v50 RISE=1 TARG en_t1 VAL=$&v90 RISE=1
* pd up (55 ns): every output falls; pd down (65 ns): pd_b, sw, en_b0 and en_t1 rise again
meas tran d10 TRIG inpd VAL=$&v50 RISE=1 TARG pd_b VAL=$&v10 FALL=1
meas tran d11 TRIG inpd VAL=$&v50 RISE=1 TARG sw VAL=$&v10 FALL=2
meas tran d12 TRIG inpd VAL=$&v50 RISE=1 TARG en_b0 VAL=$&v10 FALL=2
meas tran d13 TRIG inpd VAL=$&v50 RISE=1 TARG en_t1 VAL=$&v10 FALL=1
meas tran d14 TRIG inpd VAL=$&v50 FALL=1 TARG pd_b VAL=$&v90 RISE=1
meas tran d15 TRIG inpd VAL=$&v50 FALL=1 TARG sw VAL=$&v90 RISE=2
meas tran d16 TRIG inpd VAL=$&v50 FALL=1 TARG en_b0 VAL=$&v90 RISE=2
meas tran d17 TRIG inpd VAL=$&v50 FALL=1 TARG en_t1 VAL=$&v90 RISE=2
let d01n = d01 * 1e9
echo "sw_band_up_ns = $&d01n"
let d02n = d02 * 1e9
echo "en_b0_band_up_ns = $&d02n"
let d03n = d03 * 1e9
echo "en_b1_band_up_ns = $&d03n"
let d04n = d04 * 1e9
echo "sw_band_down_ns = $&d04n"
let d05n = d05 * 1e9
echo "en_b0_band_down_ns = $&d05n"
let d06n = d06 * 1e9
echo "en_b1_band_down_ns = $&d06n"
let d07n = d07 * 1e9
echo "en_t0_trim0_up_ns = $&d07n"
let d08n = d08 * 1e9
echo "en_t0_trim0_down_ns = $&d08n"
let d09n = d09 * 1e9
echo "en_t1_trim1_up_ns = $&d09n"
let d10n = d10 * 1e9
echo "pd_b_pd_up_ns = $&d10n"
let d11n = d11 * 1e9
echo "sw_pd_up_ns = $&d11n"
let d12n = d12 * 1e9
echo "en_b0_pd_up_ns = $&d12n"
let d13n = d13 * 1e9
echo "en_t1_pd_up_ns = $&d13n"
let d14n = d14 * 1e9
echo "pd_b_pd_down_ns = $&d14n"
let d15n = d15 * 1e9
echo "sw_pd_down_ns = $&d15n"
let d16n = d16 * 1e9
echo "en_b0_pd_down_ns = $&d16n"
let d17n = d17 * 1e9
echo "en_t1_pd_down_ns = $&d17n"
compose dn values $&d01n $&d02n $&d03n $&d04n $&d05n $&d06n $&d07n $&d08n $&d09n $&d10n $&d11n $&d12n $&d13n $&d14n $&d15n $&d16n $&d17n
let dw = vecmax(dn)
echo "delay_worst_ns = $&dw"
* Settled levels 9.9 ns after each step, the states' expected levels (1 high, 0 low) in the order
* sw en_b0 en_b1 en_t0 en_t1 pd_b:
*   4.9 ns (band 0, trim 00, pd 0): 1 1 0 0 0 1     34.9 ns (band 1, trim 11, pd 0): 0 0 1 1 1 1
*  54.9 ns (band 0, trim 01, pd 0): 1 1 0 0 1 1     64.9 ns (pd 1): 0 0 0 0 0 0
*  74.9 ns (band 0, trim 01, pd 0): 1 1 0 0 1 1
let hi = 0
let lo = 0
set k = 0
foreach t 4.9n 34.9n 54.9n 64.9n 74.9n
  meas tran vv_t FIND vv AT=$t
  meas tran sw_t FIND sw AT=$t
  meas tran b0_t FIND en_b0 AT=$t
  meas tran b1_t FIND en_b1 AT=$t
  meas tran t0_t FIND en_t0 AT=$t
  meas tran t1_t FIND en_t1 AT=$t
  meas tran pb_t FIND pd_b AT=$t
  compose lv values $&sw_t $&b0_t $&b1_t $&t0_t $&t1_t $&pb_t
  if $k eq 0
    compose want values 1 1 0 0 0 1
  end
  if $k eq 1
    compose want values 0 0 1 1 1 1
  end
  if $k eq 2
    compose want values 1 1 0 0 1 1
  end
  if $k eq 3
    compose want values 0 0 0 0 0 0
  end
  if $k eq 4
    compose want values 1 1 0 0 1 1
  end
  let dhi = vecmax(want * (vv_t - lv)) * 1000
  let dlo = vecmax((1 - want) * lv) * 1000
  if dhi gt hi
    let hi = dhi
  end
  if dlo gt lo
    let lo = dlo
  end
  let kn = $k + 1
  set k = $&kn
end
echo "level_high_mv = $&hi"
echo "level_low_mv = $&lo"
.endc
.end
