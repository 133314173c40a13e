* input_fb_vcas: headroom of the input stage and its cascode bias in the whole amplifier, at one corner
* run: signoff sim signoff/piano_tank.toml blk_input_fb_vcas --corner x_ss_low_lv_hot --samples 0 --schematic
* (--schematic: it reads devices inside the drawn core, which its extraction renumbers)
* (architecture: Corners and crossings; the highest-current crossing is x_ss_low_lv_hot). The
* amplifier as the row benches build it (top level, bench fixture, mixer load, 50 ohm port, trim
* code by process_index, band from the row's `at`), at its operating point. Prints, for each
* device that carries the signal or a sink, Vds - Vdsat (the margin over saturation, from the
* kit's model): M1, M2, lna_bias's replica stack (M2R), the output follower Mo and its sink Ms,
* and, for the feedback block, its follower Mfb and the band's base sink; with vcas, M1's drain
* d1, the tank's DC, gm1, M1's current and the supply current.
.param band=0
.csparam band_v={band}
.include design/piano_tank.spice
.include benches/fixture.inc
.include benches/mixer_load.inc
Vvdd vdd_pcb 0 {vdd}
Vsrc src vss dc 0
Rsrc src rfin 50
* the bias's on state, to help the operating point (the start-up leaves no other state)
.nodeset v(xdut.xbias.nb)=0.95 v(xdut.xbias.vpb)=0.6 v(xdut.xbias.y)=1.4 v(xdut.xbias.vcn)=1.2
+ v(xdut.xbias.vcnd)=0.6 v(xdut.xbias.su)=0 v(xdut.xbias.nx)=0.4 v(xdut.xbias.ns)=0.1
.control
set num_threads=1
op
let m1_margin_v = @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin_v = @m.xdut.xcore.xin.xm2.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xcore.xin.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vdsat_v = @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_vdsat_v = @m.xdut.xcore.xin.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m2r_margin_v = @m.xdut.xbias.xm2r.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xbias.xm2r.msky130_fd_pr__nfet_01v8[vdsat]
let mo_margin_v = @m.xdut.xout.xmo.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xout.xmo.msky130_fd_pr__nfet_01v8[vdsat]
let ms_margin_v = @m.xdut.xout.xms.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xout.xms.msky130_fd_pr__nfet_01v8[vdsat]
let mfb_margin_v = @m.xdut.xcore.xfb.xmfb.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xcore.xfb.xmfb.msky130_fd_pr__nfet_01v8[vdsat]
let mb0_margin_v = @m.xdut.xcore.xfb.xmb0.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xcore.xfb.xmb0.msky130_fd_pr__nfet_01v8[vdsat]
let mb1_margin_v = @m.xdut.xcore.xfb.xmb1.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xcore.xfb.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
let mb_margin_v = band_v*mb1_margin_v + (1-band_v)*mb0_margin_v
let gm1_ms = @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[gm]*1e3
let i_m1_ma = @m.xdut.xcore.xin.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
let i_mo_ma = @m.xdut.xout.xmo.msky130_fd_pr__nfet_01v8[id]*1e3
let i_mfb_ma = @m.xdut.xcore.xfb.xmfb.msky130_fd_pr__nfet_01v8[id]*1e3
let idd_ma = -i(vvdd)*1e3
let vcas_v = v(xdut.vcas)
let d1_v = v(xdut.xcore.xin.d1)
let tank_v = v(xdut.tank)
let out_v = v(out)
echo "m1_margin_v = $&m1_margin_v"
echo "m2_margin_v = $&m2_margin_v"
echo "m1_vdsat_v = $&m1_vdsat_v"
echo "m2_vdsat_v = $&m2_vdsat_v"
echo "m2r_margin_v = $&m2r_margin_v"
echo "mo_margin_v = $&mo_margin_v"
echo "ms_margin_v = $&ms_margin_v"
echo "mfb_margin_v = $&mfb_margin_v"
echo "mb_margin_v = $&mb_margin_v"
echo "gm1_ms = $&gm1_ms"
echo "i_m1_ma = $&i_m1_ma"
echo "i_mo_ma = $&i_mo_ma"
echo "i_mfb_ma = $&i_mfb_ma"
echo "idd_ma = $&idd_ma"
echo "vcas_v = $&vcas_v"
echo "d1_v = $&d1_v"
echo "tank_v = $&tank_v"
echo "out_v = $&out_v"
.endc
.end
