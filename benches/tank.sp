* tank: f0 of the loaded tank at each corner (design review R4; block bench, not a row)
* coil + lna_tank + the output follower's gate (real, biased), and an ideal capacitor that
* stands for the input stage's cascode drain and the feedback follower's gate (0.12 pF: what those
* blocks add to the tank at tt, from the input-stage block bench). A 1 A ac
* current into tank reads Z(tank); benches/post.py tank prints f0_hz (the peak of |Z|),
* f0_error_pct against the band centre and zl_ohm (|Z| at the centre).
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.param vdd=1.8
Vvdd vdd 0 {vdd}
Esw sw 0 vdd 0 {1-band}
Xcoil vdd tank coil
Xtank tank sw vdd 0 lna_tank
Xout tank out i_out vdd 0 lna_output
Iout vdd i_out 100u
.include benches/mixer_load.inc
Cstandin tank 0 0.12p
Iac 0 tank dc 0 ac 1
.control
set filetype=ascii
ac lin 2401 1.2e9 3.6e9
write tank.raw v(tank)
print fc > fc.txt
.endc
.end
