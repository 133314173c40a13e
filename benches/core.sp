* core: the drawn core alone (signoff/lna_core.toml, row core_gain). Voltage gain from the source's
* available voltage (half its EMF) to the tank at the band centre, and S11 there, with ideal
* stand-ins for what lies outside the core:
*   coil        4.3 nH, Rs and Rp for Q = 8 at both centres (architecture: Blocks, coil)
*   bias        i_g1 and i_fb into the core's diodes and vcas, by process: the whole amplifier's
*               operating point at tt, ss_hot and ff_cold, the same in both bands (an op deck of
*               design/piano_tank.spice through signoff sim --schematic, with the one-finger
*               replicas of that design: i_g1 170.9 / 173.0 / 170.0 uA, i_fb 57.0 / 57.7 /
*               56.7 uA, vcas 1.436 / 1.486 / 1.321 V); the replicas of four and two fingers
*               take 4x and 2x, the bias block's mirror ratios (blk_bias_op at tt: i_g1 617.1 uA
*               against 154.3, i_fb 112.2 against 56.1), so i_g1 683.6 / 692.0 / 680.0 uA and
*               i_fb 114.0 / 115.4 / 113.4 uA
*   follower    its gate as 50 fF on tank; the top level's tank wires to the coil and the
*               follower, 10 fF and 5 fF
*   Rg1         M1's gate resistance between g1 and g1m, as the top level joins them: 2.63 ohm
*               as drawn (make layout: 64 fingers contacted at both ends, two licons an end:
*               licons 0.70, distributed poly 1.05, stems 0.32, mcon 0.07, straps, vias and
*               g1m lines 0.49 ohm)
* The tank's fixed capacitance is the project's lna_cmos (its schematic: lna_cmos is no cell of this
* configuration) behind its losses, design/cmos_loss.spice, as the top level joins them. The
* controls follow band and the trim table (design/trim.spice, by process_index). vdd and vss reach
* the chip through a bond wire each (1 nH, 0.1 ohm); the coil returns to the core's rail vdd_tank,
* on its own decoupling, which closes the tank's current.
* Prints core_gain_db and core_s11_db at the centre.
.param vdd=1.8 process_index=0 band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.param rg1=2.63
.param vcas_v={process_index == 0 ? 1.436 : process_index == 1 ? 1.486 : 1.321}
.param ig1={process_index == 0 ? 683.6e-6 : process_index == 1 ? 692.0e-6 : 680.0e-6}
.param ifb={process_index == 0 ? 114.0e-6 : process_index == 1 ? 115.4e-6 : 113.4e-6}
.include design/trim.spice
.include design/lna_cmos.spice
.include design/cmos_loss.spice
* supply through the bond wires
Vvdd vdd_pcb 0 {vdd}
Lbvdd vdd_pcb vdd_bw 1n
Rbvdd vdd_bw vdd 0.1
Lbvss vss vss_bw 1n
Rbvss vss_bw 0 0.1
* coil stand-in: L with Rs, shunted by Rp, Q = 8 at 1.85 and 2.45 GHz
.param lc=4.3n w1={2*3.14159265359*1.85e9} w2={2*3.14159265359*2.45e9}
Lcoil vdd_tank cs {lc}
Rcs cs tank {lc*w1*w2/(8*(w1+w2))}
Rcp vdd_tank tank {8*lc*(w1+w2)}
* the follower's gate and the top level's tank wires
Cfol tank vss 50f
Cwire tank vss 15f
* bias stand-ins
Ig1 vdd i_g1 {ig1}
Ifb vdd i_fb {ifb}
Vcas vcas vss {vcas_v}
* controls: full-swing levels
Esw sw vss vdd vss {1 - band}
Eb0 en_b0 vss vdd vss {1 - band}
Eb1 en_b1 vss vdd vss {band}
Et0 en_t0 vss vdd vss {trim0_code}
Et1 en_t1 vss vdd vss {trim1_code}
* the 50 ohm port: EMF 2 V, so v_avail = 1 V
Vsrc src vss dc 0 ac 2
Rsrc src rfin 50
Xcore rfin g1 g1m tank vcas i_g1 i_fb en_b0 en_b1 en_t0 en_t1 sw vdd vdd_tank vss lna_core
Rg1 g1 g1m {rg1}
Xcmos_loss tank cg_cmos cmos_loss
Xcmos cg_cmos vss lna_cmos
.control
ac lin 1 $&fc $&fc
let core_gain_db = db(v(tank) - v(vss))
let core_s11_db = db(v(rfin) - v(vss) - 1)
print core_gain_db core_s11_db
.endc
.end
