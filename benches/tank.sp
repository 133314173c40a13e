* tank: f0 of the loaded tank at each corner (design review R4; block bench, not a row)
* coil + lna_tank + lna_cmos behind its losses (design/cmos_loss.spice) + the output follower's
* gate (real, biased), and an ideal capacitor that stands for the input stage's cascode drain and
* the feedback follower's gate (0.12 pF: what those blocks add to the tank at tt, from the
* input-stage block bench). A 1 A ac
* current into tank reads Z(tank); benches/post.py tank prints f0_hz (the peak of |Z|),
* f0_error_pct against the band centre and zl_ohm (|Z| at the centre).
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.param vdd=1.8
Vvdd vdd_pcb 0 {vdd}
* the package's bond wires, as in the fixture: the tank's current closes through the decoupling,
* whose rail vdd_tank the coil returns to
Lbvdd vdd_pcb vdd_bw 1n
Rbvdd vdd_bw vdd 0.1
Lbvss vss vss_bw 1n
Rbvss vss_bw 0 0.1
Esw sw vss vdd vss {1-band}
Xcoil vdd_tank tank coil
Xtank tank sw vdd vdd_tank vss lna_tank
.include design/cmos_loss.spice
Xcmos_loss tank cg_cmos cmos_loss
Xcmos cg_cmos vss lna_cmos
Xout tank out i_out vdd vss lna_output
Iout vdd i_out 100u
.include benches/mixer_load.inc
Cstandin tank vss 0.12p
Iac vss tank dc 0 ac 1
.control
set filetype=ascii
ac lin 2401 1.2e9 3.6e9
let v_tank = v(tank) - v(vss)
write tank.raw v_tank
print fc > fc.txt
.endc
.end
