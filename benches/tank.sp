* tank: f0 of the loaded tank at each corner (design review R4; block bench, not a row)
* coil + lna_tank + the output follower's gate (real, biased), and an ideal capacitor that
* stands for the input stage's cascode drain and the feedback follower's gate at tt. A 1 A ac
* current into tank reads Z(tank): f0 is the peak of |Z|, zl_ohm |Z| at the centre.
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
Cstandin tank 0 0.15p
Iac 0 tank dc 0 ac 1
.control
ac lin 1201 1.2e9 3.6e9
let zm = mag(v(tank))
meas ac zpk max zm
meas ac f0_hz when zm=zpk
meas ac zl_ohm find zm at=$&fc
let f0_error_pct = 100*(f0_hz/fc - 1)
echo "f0_error_pct = $&f0_error_pct"
.endc
.end
