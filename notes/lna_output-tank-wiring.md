# lna_output: the drawn follower puts about 16 fF more on the tank than its schematic

Seen: the row bench's gate_c_ff (Im of the gate's admittance over w at the centre, the gate on
an ideal source at vdd, the mixer load on out) reads 89.2 / 90.6 fF on the schematic and
105.0 / 106.9 fF on the extraction at tt (bands 0 / 1); 88.7 / 90.8 against 104.9 / 107.6 at
ss_hot, 89.5 / 90.3 against 104.9 / 106.0 at ff_cold: 15-17 fF more in every case. The
extraction (make extract, build/layout/lna_output/lna_output.fingers.spice) puts 8.0 fF from
tank to vss, 6.1 fF to vdd and 5.6 fF to out (which the follower bootstraps).

Cause: the gate's wiring, which the schematic's model does not hold: the poly stems and pads at
both ends of Mo's 32 fingers, the two metal1 straps over them and their join, the drains' and
sources' lines crossing the straps, and the 2 um of metal2 to the left edge. Contacting the
gates at one end only (a scratch variant of the script, extracted the same way) reads 5.2 fF
to vss, 3.9 fF to vdd and 4.8 fF to out, about 6 fF less, but the gate resistance (poly 48 ohm a
square, 152 ohm a licon) goes from about 6.6 ohm to about 21 ohm. Mo's channel noise referred to
its gate is gamma/gm, about 47 ohm at tt, so that would add about 45 % to Mo's noise share
(0.089 of F - 1) instead of about 14 %, against a noise budget already over its line.

Fix: none in the layout: both ends stay contacted, the tank's wires are short (the join sits
beside the row, the port 1.7 um from it) and no bus crosses them. Once the top level takes the
extracted follower, band 0's centre moves down about 0.5-0.8 % (0.03-0.05 % a femtofarad); the
tank's centring must absorb it (reported to the lead). Mo's gate resistance, about 6.6 ohm, is
in neither netlist (the kit's model has none, the extraction is capacitance only), like Rg1.

Runs: `signoff sim signoff/lna_output.toml output_gain --corner C [--schematic] -j 2 --out
build/signoff-lna_output-sim-C` for C in tt, ss_hot, ff_cold; `make
build/layout/lna_output/lna_output.spice`; the one-end variant in a scratch folder
(build/lna_output-scratch/varA), extracted with layout/extract.tcl.
