* The NF sweep's port and analysis, shared by benches/nf_sweep.sp and the pad case that proves it
* (tests/test_nf_sweep.py): the noise bench's port (benches/noise_port.inc), a 50 ohm source of
* EMF 2 V ac into rfin, returned to vss, with .noise of v(out) against that EMF on the sparse
* solver (KLU breaks .noise), swept over 1.5-2.8 GHz in 10 MHz steps so that both centres, 1.85
* and 2.45 GHz, are points of the sweep. One summary a point keeps every device's contribution
* at every frequency; only the four vectors that the figure needs are written.
* benches/nf_sweep_post.py refers the source to 290 K as the noise bench's post does.
Vsrc src vss dc 0 ac 2
Rsrc src rfin 50
.control
option sparse
set filetype=ascii
noise v(out,vss) Vsrc lin 131 1.5e9 2.8e9 1
setplot noise1
write nf_sweep.raw onoise_spectrum inoise_spectrum onoise_rsrc onoise_rmix
print fc > fc.txt
.endc
