* output_gain: lna_output alone (signoff/lna_output.toml, row follower_gain). The follower's
* voltage gain from its gate to the mixer load at the band centre, with ideal stand-ins for what
* lies outside the block:
*   gate     an ideal source at the tank's DC, vdd (the coil holds the tank there), with 1 V of AC
*   i_out    an ideal current into the diode Md from a supply of its own, at lna_bias's i_out by
*            process: Md's drain current in blk_output_ac (benches/blocks/output_ac.sp, the real
*            lna_bias feeding lna_output's schematic; `signoff sim signoff/piano_tank.toml
*            blk_output_ac --corner C --samples 0`, i_out_ua) at tt, ss_hot and ff_cold:
*            112.19 / 109.06 / 113.93 uA
*   load     the mixer input, 1 kohm || 200 fF through an ideal 100 pF DC block, returned to the
*            block's vss (benches/mixer_load.inc); the top level's 200 um wire to the mixer is
*            not in it (it is the top level's wire load, outside the block)
* vdd and vss are ideal sources: the block has no decoupling of its own, and its vdd feeds Mo
* alone, so the vdd source's current is Mo's.
* Prints follower_gain_db (v(mix) / v(tank) at the centre), the operating point that sets it
* (out_dc_v, mo_id_ma), and gate_c_ff, the capacitance that the follower and its wiring put on
* the tank at the centre (Im of the gate's admittance over w: what the tank's centring sees).
.param vdd=1.8 process_index=0 band=0
.param fc={1.85e9+0.6e9*band}
.csparam fc={fc}
.param iout={process_index == 0 ? 112.19e-6 : process_index == 1 ? 109.06e-6 : 113.93e-6}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddb vddb 0 {vdd}
Iout vddb i_out {iout}
Vg tank vss dc {vdd} ac 1
Xdut tank out i_out vdd vss lna_output
.include benches/mixer_load.inc
.control
set num_threads=1
op
let out_dc_v = v(out)
let mo_id_ma = -i(vdd) * 1e3
print out_dc_v mo_id_ma
ac lin 1 $&fc $&fc
let follower_gain_db = db(v(mix) / v(tank))
let gate_c_ff = imag(-i(vg) / v(tank)) / (2 * pi * fc) * 1e15
print follower_gain_db gate_c_ff
.endc
.end
