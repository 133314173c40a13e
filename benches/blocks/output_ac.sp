* output_ac: lna_output at one corner, its sink fed by lna_bias's i_out as on chip
* run: signoff sim signoff/piano_tank.toml blk_output_ac --corner tt --samples 0 --schematic
* (--schematic: it reads lna_output's devices by name, which the drawn block's extraction renumbers)
* Copy A: Mo's gate driven by an ideal source at the tank's DC (vdd): DC (out, Mo's current, the
* sink's Vds - Vdsat), the gain from the gate into the mixer (1 kohm || 200 fF through an ideal
* 100 pF DC block) at each centre, and Mo's input conductance with its load over 0.1-10 GHz
* (negative means the follower gives the tank negative resistance). Copy B: Mo on the real tank
* (coil, lna_tank, 0.15 pF standing in for the rest of the tank's capacitance): Re Z of the tank
* with Mo and its load, and Mo's output impedance with the tank at its gate, with and without the
* load, in each band. lna_bias's other outputs sink into 1 V.
.param vdd=1.8 vsw=1.8 gac=1 tac=0 oac=0 lsw=1
Vdd vdd 0 {vdd}
Vsw sw 0 {vsw}
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
* copy A: gate driven by an ideal source
XBA ig1a ifba iouta vcasa ibiasa pd pd_b vdd 0 lna_bias
Vla1 ig1a 0 1
Vla2 ifba 0 1
Vla3 ibiasa 0 1
Cva vcasa 0 2p
Vg ga 0 dc {vdd} ac {gac}
XoutA ga outa iouta vdd 0 lna_output
CdcA outa lda 100p
RlA lda 0 1k
ClA lda 0 200f
* copy B: the real tank at the gate
XBB ig1b ifbb ioutb vcasb ibiasb pd pd_b vdd 0 lna_bias
Vlb1 ig1b 0 1
Vlb2 ifbb 0 1
Vlb3 ibiasb 0 1
Cvb vcasb 0 2p
Xcoil vdd_tank tank coil
Xtk tank sw vdd vdd_tank 0 lna_tank
Cx tank 0 0.15p
XoutB tank outb ioutb vdd 0 lna_output
CdcB outb ldb 100p
RlB ldb 0 {1k/lsw}
ClB ldb 0 {200f*lsw}
Itac 0 tank dc 0 ac {tac}
Ioac 0 outb dc 0 ac {oac}
.nodeset v(xba.nb)=0.95 v(xba.vpb)=0.6 v(xba.y)=1.4 v(xba.vcn)=1.2 v(xba.vcnd)=0.6 v(xba.su)=0 v(xba.nx)=0.4 v(xba.ns)=0.1
+ v(xbb.nb)=0.95 v(xbb.vpb)=0.6 v(xbb.y)=1.4 v(xbb.vcn)=1.2 v(xbb.vcnd)=0.6 v(xbb.su)=0 v(xbb.nx)=0.4 v(xbb.ns)=0.1
.control
set num_threads=1
op
let out_dc_v = v(outa)
let i_mo_ma = @m.xouta.xmo.msky130_fd_pr__nfet_01v8[id]*1e3
let gm_mo_ms = @m.xouta.xmo.msky130_fd_pr__nfet_01v8[gm]*1e3
let ms_margin_v = @m.xouta.xms.msky130_fd_pr__nfet_01v8[vds]-@m.xouta.xms.msky130_fd_pr__nfet_01v8[vdsat]
let mo_margin_v = @m.xouta.xmo.msky130_fd_pr__nfet_01v8[vds]-@m.xouta.xmo.msky130_fd_pr__nfet_01v8[vdsat]
let i_out_ua = @m.xouta.xmd.msky130_fd_pr__nfet_01v8[id]*1e6
let mirror_ratio = @m.xouta.xms.msky130_fd_pr__nfet_01v8[id]/@m.xouta.xmd.msky130_fd_pr__nfet_01v8[id]
echo "out_dc_v = $&out_dc_v"
echo "i_mo_ma = $&i_mo_ma"
echo "gm_mo_ms = $&gm_mo_ms"
echo "mo_margin_v = $&mo_margin_v"
echo "ms_margin_v = $&ms_margin_v"
echo "i_out_ua = $&i_out_ua"
echo "mirror_ratio = $&mirror_ratio"
ac lin 1 1.85e9 1.85e9
let g0 = db(v(lda))
echo "b0_gain_db = $&g0"
ac lin 1 2.45e9 2.45e9
let g1 = db(v(lda))
echo "b1_gain_db = $&g1"
ac dec 200 0.1e9 10e9
let gin = real(-i(Vg))
meas ac re_yin_min_s min gin
* tank one-port with Mo and its load, band 0 then band 1
alterparam gac=0
alterparam tac=1
alterparam vsw=1.8
reset
ac dec 200 0.1e9 10e9
let rz = real(v(tank))
meas ac b0_re_ztank_min_ohm min rz
alterparam vsw=0
reset
ac dec 200 0.1e9 10e9
let rz = real(v(tank))
meas ac b1_re_ztank_min_ohm min rz
* output impedance, tank at Mo's gate, without and with the load
alterparam tac=0
alterparam oac=1
alterparam lsw=1e-6
alterparam vsw=1.8
reset
ac dec 200 0.1e9 10e9
let rz = real(v(outb))
meas ac b0_noload_re_zout_min_ohm min rz
alterparam vsw=0
reset
ac dec 200 0.1e9 10e9
let rz = real(v(outb))
meas ac b1_noload_re_zout_min_ohm min rz
alterparam lsw=1
alterparam vsw=1.8
reset
ac dec 200 0.1e9 10e9
let rz = real(v(outb))
meas ac b0_load_re_zout_min_ohm min rz
alterparam vsw=0
reset
ac dec 200 0.1e9 10e9
let rz = real(v(outb))
meas ac b1_load_re_zout_min_ohm min rz
.endc
.end
