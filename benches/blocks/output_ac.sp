* output_ac: lna_output alone. DC (out, follower current), gain tank -> load at each centre into
* 1 kohm || 200 fF through an ideal 100 pF DC block, and the negative-resistance check at 0.1-10 GHz:
* Mo's input admittance with its load (gate driven by an ideal source), Re Z(tank) of the whole
* tank with Mo and load on it, and Mo's output impedance with the tank (coil + lna_tank + 0.15 pF
* stand-in) at its gate, with and without the bench load.
* Run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/output_ac.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/coil.spice
.include ../../design/lna_tank.spice
.include ../../design/lna_output.spice
.temp 27
.param vsup=1.8 vsw=1.8 gac=1 tac=0 oac=0 lsw=1
Vdd vdd 0 {vsup}
Vsw sw 0 {vsw}
* copy A: gate driven by an ideal source (gain, input admittance)
Vg ga 0 dc {vsup} ac {gac}
XoutA ga outa ia vdd 0 lna_output
IoutA vdd ia 100u
CdcA outa lda 100p
RlA lda 0 1k
ClA lda 0 200f
* copy B: the real tank at the gate (tank impedance with follower and load; output impedance)
Xcoil vdd tank coil
Xtk tank sw vdd 0 lna_tank
Cx tank 0 0.15p
XoutB tank outb ib vdd 0 lna_output
IoutB vdd ib 100u
CdcB outb ldb 100p
RlB ldb 0 {1k/lsw}
ClB ldb 0 {200f*lsw}
Itac 0 tank dc 0 ac {tac}
Ioac 0 outb dc 0 ac {oac}
.control
set num_threads=1
op
let vout=v(outa)
let imo=-i(Vdd)
echo "output_out_dc_v = $&vout"
* print @m.xouta.xmo.msky130_fd_pr__nfet_01v8[id] @m.xouta.xms.msky130_fd_pr__nfet_01v8[id] @m.xouta.xmo.msky130_fd_pr__nfet_01v8[gm] @m.xouta.xms.msky130_fd_pr__nfet_01v8[vdsat] @m.xouta.xms.msky130_fd_pr__nfet_01v8[vds]
let imo=@m.xouta.xmo.msky130_fd_pr__nfet_01v8[id]
let gmo=@m.xouta.xmo.msky130_fd_pr__nfet_01v8[gm]
echo "output_mo_id_a = $&imo"
echo "output_mo_gm_s = $&gmo"
* gain at the centres (copy A)
ac lin 1 1.85e9 1.85e9
let g0=db(v(lda))
echo "output_b0_gain_db = $&g0"
ac lin 1 2.45e9 2.45e9
let g1=db(v(lda))
echo "output_b1_gain_db = $&g1"
* input admittance of Mo with its load, 0.1-10 GHz
ac dec 200 0.1e9 10e9
let gin=real(-i(Vg))
meas ac gin_min min gin
let rin_neg=-1/gin_min
echo "output_re_yin_min_s = $&gin_min"
meas ac gin_b0 find gin at=1.85e9
meas ac gin_b1 find gin at=2.45e9
echo "output_b0_re_yin_s = $&gin_b0"
echo "output_b1_re_yin_s = $&gin_b1"
* band 0: tank one-port with Mo and load
alterparam vsw=1.8
alterparam gac=0
alterparam tac=1
alterparam oac=0
alterparam lsw=1
reset
ac dec 200 0.1e9 10e9
let rz=real(v(tank))
meas ac rz_min min rz
echo "output_b0_re_ztank_min_ohm = $&rz_min"
* band 1: tank one-port with Mo and load
alterparam vsw=0
alterparam gac=0
alterparam tac=1
alterparam oac=0
alterparam lsw=1
reset
ac dec 200 0.1e9 10e9
let rz=real(v(tank))
meas ac rz_min min rz
echo "output_b1_re_ztank_min_ohm = $&rz_min"
* band 0: output impedance, tank at Mo's gate, noload
alterparam vsw=1.8
alterparam gac=0
alterparam tac=0
alterparam oac=1
alterparam lsw=1e-6
reset
ac dec 200 0.1e9 10e9
let rz=real(v(outb))
meas ac rzo_min min rz
echo "output_b0_noload_re_zout_min_ohm = $&rzo_min"
* band 1: output impedance, tank at Mo's gate, noload
alterparam vsw=0
alterparam gac=0
alterparam tac=0
alterparam oac=1
alterparam lsw=1e-6
reset
ac dec 200 0.1e9 10e9
let rz=real(v(outb))
meas ac rzo_min min rz
echo "output_b1_noload_re_zout_min_ohm = $&rzo_min"
* band 0: output impedance, tank at Mo's gate, load
alterparam vsw=1.8
alterparam gac=0
alterparam tac=0
alterparam oac=1
alterparam lsw=1
reset
ac dec 200 0.1e9 10e9
let rz=real(v(outb))
meas ac rzo_min min rz
echo "output_b0_load_re_zout_min_ohm = $&rzo_min"
* band 1: output impedance, tank at Mo's gate, load
alterparam vsw=0
alterparam gac=0
alterparam tac=0
alterparam oac=1
alterparam lsw=1
reset
ac dec 200 0.1e9 10e9
let rz=real(v(outb))
meas ac rzo_min min rz
echo "output_b1_load_re_zout_min_ohm = $&rzo_min"
.endc
.end
