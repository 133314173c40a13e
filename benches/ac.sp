* ac: gain, S11 and gain peak of piano-tank (specification rows gain, s11, peak)
* .ac 0.5-5 GHz in 5 MHz steps with a 50 ohm port. The source's EMF is 2 V, so the available
* voltage v_avail (half the EMF) is 1 V: gain = |v(out)|, gamma = v(rfin)/v_avail - 1.
* benches/post.py ac prints gain_db (at the centre), s11_db (worst within 50 MHz of the centre,
* with its frequency) and peak_error_pct (|f_peak - fc| / fc).
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.include design/piano_tank.spice
.include benches/fixture.inc
.include benches/mixer_load.inc
Vvdd vdd 0 {vdd}
Eband band 0 vdd 0 {band}
Vsrc src 0 dc 0 ac 2
Rsrc src rfin 50
.control
set filetype=ascii
ac lin 901 0.5e9 5e9
write ac.raw v(rfin) v(out)
print fc > fc.txt
.endc
.end
