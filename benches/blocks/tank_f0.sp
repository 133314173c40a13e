* blk_tank: the loaded tank at one corner and band. coil + lna_tank + lna_cmos behind its losses
* (design/cmos_loss.spice) + the output
* follower's gate (real, biased by an ideal i_out), a 0.12 pF stand-in for the input stage's
* cascode drain and the feedback follower's gate, the mixer load, and the supply through the
* package's bond wires. A 1 A ac current into tank reads Z(tank). Prints the peak of |Z| against the
* centre, ZL at the centre, the loaded Q (from the -3 dB width, and ZL/(w L)), the switched branch's
* and Cmos branch's Q, and the shares of the tank's capacitance at the centre (switched branch, Cmos,
* the rest: junctions, overlaps, wires, the follower's gate and the stand-in).
* Run: signoff sim signoff/piano_tank.toml blk_tank --corner X --at band=0,1 --samples 0
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
Vvdd vdd_pcb 0 {vdd}
Lbvdd vdd_pcb vdd_bw 1n
Rbvdd vdd_bw vdd 0.1
Lbvss vss vss_bw 1n
Rbvss vss_bw 0 0.1
Esw sw vss vdd vss {1-band}
Xcoil vdd_tank tank coil
Xtank tank sw vdd vdd_tank vss lna_tank
.include design/cmos_loss.spice
Xcmos_loss tank cg_cmos cmos_loss
* Vcmos: 0 V into lna_cmos's gate port, whose current is the Cmos branch's
Vcmos cg_cmos cg_cell dc 0
Xcmos cg_cell vss lna_cmos
Xout tank out i_out vdd vss lna_output
Iout vdd i_out 100u
.include benches/mixer_load.inc
Cstandin tank vss 0.12p
Iac vss tank dc 0 ac 1
.control
op
let lcoil = @l.xcoil.l1[inductance]
let rscoil = @r.xcoil.r1[resistance]
let rpcoil = @r.xcoil.r2[resistance]
let cmim = @c.xtank.xcsw.c1[capacitance]
set lcoil = $&lcoil
set rscoil = $&rscoil
set rpcoil = $&rpcoil
set cmim = $&cmim
ac lin 2401 1.2e9 3.6e9
let zm = mag(v(tank) - v(vss))
meas ac zpk max zm
let idx = 0
let imax = 0
while idx < length(zm)
  if zm[idx] > zm[imax]
    let imax = idx
  end
  let idx = idx + 1
end
let fpk = real(frequency[imax])
meas ac zl find zm at=$&fc
let z3 = zpk/sqrt(2)
meas ac flo when zm=$&z3 rise=1
meas ac fhi when zm=$&z3 fall=1
let ql_bw = fpk/(fhi - flo)
let ql_zl = zl/(2*pi*fc*$lcoil)
let pk_err = 100*(fpk/fc - 1)
echo "tank_f0_hz = $&fpk"
echo "tank_f0_error_pct = $&pk_err"
echo "tank_zl_ohm = $&zl"
echo "tank_ql_bw = $&ql_bw"
echo "tank_ql_zl = $&ql_zl"
ac lin 1 $&fc $&fc
let w = 2*pi*fc
let vt = v(tank) - v(vss)
let ysw = j(w)*$cmim*(v(tank) - v(xtank.sd))/vt
* Cmos's branch: the current into lna_cmos's gate port through Vcmos (a net of the deck, on the
* schematic and the extraction alike; the kit's cgg alone would leave out its overlaps)
let ycm = i(vcmos)/vt
let ycoil = 1/(j(w)*$lcoil + $rscoil) + 1/$rpcoil
let yrest = 1/vt - ycoil - ysw - ycm
let csw_e = real(imag(ysw)/w)
let ccm_e = real(imag(ycm)/w)
let crest = real(imag(yrest)/w)
let ctot = csw_e + ccm_e + crest
let q_sw = real(imag(ysw)/real(ysw))
let q_cm = real(imag(ycm)/real(ycm))
let s_sw = csw_e/ctot
let s_cm = ccm_e/ctot
let s_rest = crest/ctot
echo "tank_c_total_f = $&ctot"
echo "tank_share_switched = $&s_sw"
echo "tank_share_cmos = $&s_cm"
echo "tank_share_rest = $&s_rest"
echo "tank_q_switched_branch = $&q_sw"
echo "tank_q_cmos_branch = $&q_cm"
.endc
.end
