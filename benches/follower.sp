* follower: the feedback follower's bias against its signal current, and its compliance
* (rows fb_floor and fb_headroom; architecture: Trim, and Corners and crossings)
* Mfb carries the input's whole signal current through Rf + 1/gm_fb, so its bias must stay well
* above that current's peak. floor = Mfb's DC current over the peak of its drain current's signal
* part for one tone at the centre of p_ref_dbm available: the input 1 dB compression point that
* the architecture's IIP3 budget implies, -10 dBm - 9.6 dB (a cubic's P1dB sits 9.6 dB under its
* IIP3). The signal current is gm vgs + gmbs vbs + gds vds from the operating point and the .ac
* node voltages at the centre (the channel current, which is what runs out), scaled from the
* 1 V available of the .ac port to p_ref_dbm. headroom_v is the least of Vds - Vdsat over Mfb and
* every sink that carries current (the band's base sink and the enabled trim sinks).
* The extracted core renumbers its devices, so the deck reads no device of the amplifier: it reads
* replicas, a copy of Mfb and a copy of one sink unit (the sizes of lna_feedback, which
* tests/test_follower_replicas.py holds equal), whose terminals voltage sources put at the
* amplifier's own node voltages. They draw from those sources, not from the amplifier. Mfb's
* drain is the core's rail vdd_tank, behind Rdec from vdd.
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.param p_ref_dbm=-19.6
.csparam v_ref={sqrt(2*50*1e-3*10**(p_ref_dbm/10))}
.csparam p_ref={p_ref_dbm}
.include design/piano_tank.spice
.include benches/fixture.inc
.include benches/mixer_load.inc
Vvdd vdd_pcb 0 {vdd}
Vsrc src vss dc 0 ac 2
Rsrc src rfin 50
* replicas of Mfb and of one sink unit (1.5/0.25, the base and trim sinks' unit) at the sources of
* the base sinks and of the 1x trim sink. The 2x trim sink's two units have sources that the
* extracted netlist can't name (two equivalent nets); each is the same unit behind the same enable
* at the same current as a base-sink unit, so its headroom is theirs.
Erd rd 0 xdut.vdd_tank 0 1
Erg rg 0 xdut.tank 0 1
Ers rs 0 xdut.xcore.xfb.sfb 0 1
Erb rb 0 vss 0 1
XRmfb rd rg rs rb sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Esg sg 0 xdut.i_fb 0 1
Esb0 sb0 0 xdut.xcore.xfb.nb0 0 1
Esb1 sb1 0 xdut.xcore.xfb.nb1 0 1
Est0 st0 0 xdut.xcore.xfb.nt0 0 1
XRb0 rs sg sb0 rb sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRb1 rs sg sb1 rb sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRt0 rs sg st0 rb sky130_fd_pr__nfet_01v8 L=0.25 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
op
let i_dc = @m.xrmfb.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xrmfb.msky130_fd_pr__nfet_01v8[gm]
let gmbs = @m.xrmfb.msky130_fd_pr__nfet_01v8[gmbs]
let gds = @m.xrmfb.msky130_fd_pr__nfet_01v8[gds]
let headroom_mfb = @m.xrmfb.msky130_fd_pr__nfet_01v8[vds] - @m.xrmfb.msky130_fd_pr__nfet_01v8[vdsat]
let headroom = headroom_mfb
* a sink carries current where its enable is on: its source sits near vss, not near sfb
foreach sink xrb0 xrb1 xrt0
  let id_s = @m.{$sink}.msky130_fd_pr__nfet_01v8[id]
  let m_s = @m.{$sink}.msky130_fd_pr__nfet_01v8[vds] - @m.{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
  if id_s > 1e-6
    if m_s < headroom
      let headroom = m_s
    end
  end
end
let v_sfb = v(xdut.xcore.xfb.sfb) - v(vss)
set i_dc = $&i_dc
set gm = $&gm
set gmbs = $&gmbs
set gds = $&gds
echo "headroom_v = $&headroom"
echo "headroom_mfb_v = $&headroom_mfb"
echo "v_sfb_v = $&v_sfb"
ac lin 1 $&fc $&fc
let vgs = v(xdut.tank) - v(xdut.xcore.xfb.sfb)
let vbs = v(vss) - v(xdut.xcore.xfb.sfb)
let vds = v(xdut.vdd_tank) - v(xdut.xcore.xfb.sfb)
let i_sig = $gm * vgs + $gmbs * vbs + $gds * vds
let i_pk = mag(i_sig) * v_ref
let floor = $i_dc / i_pk
let i_dc_ma = $i_dc * 1e3
let i_pk_ma = i_pk * 1e3
echo "floor = $&floor"
echo "i_dc_ma = $&i_dc_ma"
echo "i_pk_ma = $&i_pk_ma"
echo "p_ref_dbm = $&p_ref"
.endc
.end
