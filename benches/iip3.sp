* iip3: two-tone IIP3 of piano-tank (specification row iip3)
* Tones at fc -+ 25 MHz, -30 dBm available each (EMF 20 mV peak per tone into 50 ohm). The
* transient starts from the operating point, where the output's 100 pF DC block is already
* charged, and settles 200 ns with the tones on; benches/post.py iip3 takes the spectrum over one
* common period of the tones, 40 ns, after that (rfmeas.twotone: SETTLE_S, PERIODS), cubic-
* resampled to a uniform grid, rectangular window: tones and products sit on bins (design review
* R5), as in the trim search. The time step is held at 5 ps or less. On the design as it stood it
* read within 0.2 dB of the long run it replaced (1 us of settling, eight periods;
* notes/iip3-short-transient.md).
.param band=0
.param fc={1.85e9 + 0.6e9*band}
.csparam fc={fc}
.param a_emf={2*sqrt(2*50*1e-3*10**(-30/10))}
.include design/piano_tank.spice
.include benches/fixture.inc
.include benches/mixer_load.inc
Vvdd vdd_pcb 0 {vdd}
Vt1 src mid dc 0 sin(0 {a_emf} {fc-25e6})
Vt2 mid vss dc 0 sin(0 {a_emf} {fc+25e6})
Rsrc src rfin 50
.control
set filetype=ascii
save v(out) v(vss)
tran 5p 240n 0 5p
let v_out = v(out) - v(vss)
write iip3.raw v_out
print fc > fc.txt
.endc
.end
