* nf_sweep: noise figure of piano-tank against frequency, 1.5-2.8 GHz (datasheet curves; no row)
* The noise bench (benches/noise.sp) at every point of a sweep in place of the centre alone: the
* same amplifier, fixture, mixer load and source; the load's noise is left out and the source
* referred to 290 K by benches/nf_sweep_post.py, which prints nf_centre_db (the noise bench's
* nf_db, at the band centre) and the least and most NF within 50 MHz of it.
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.include design/piano_tank.spice
.include benches/fixture.inc
.include benches/mixer_load.inc
.include benches/nf_sweep_port.inc
Vvdd vdd_pcb 0 {vdd}
.end
