# lna_cmos: Rpo counted the gate's poly only; the drawn gate's licons are most of it

Seen: design/lna_cmos.spice's Rpo was 0.792 ohm, the poly of 40 fingers of 1.98 x 1 um fed at one
end (48 ohm/sq x 1.98 / 3 / 40). Drawing the gate, each finger end meets the generator's pad of two
poly licons at 152 ohm a cut (the kit's Magic extraction value) behind 0.19 um of poly (9.2 ohm),
more than the finger's own poly. Drawn with both ends contacted on those pads alone, layout/
lna_cmos.tcl logged Rpo 1.48 ohm; with it rcg_cover ((Rcg + Rpo) / (R_ch/12)) would read about
0.977 + 1.48 / 2.52 = 1.56 at ff_cold, over the row's 1.5.

Cause: the first Rpo left out the contacts and the stems, and with L = 1 um the pad of each finger
holds two licons only (0.84 um of contact).

Fix: every finger contacted at both ends, and at each end a poly bar across the row's pads 0.37 um
further out with a row of licons and mcons of its own (3.7 more licons a finger; 0.20 um from the
pad's cuts, the mcon spacing). The facing pads of two rows share one metal1 strap (four rows of
ten, five straps), joined at both ends by metal1 verticals; the port is on the left vertical at
the middle strap. The script logs Rpo from the drawn geometry: 0.973 ohm = fingers 0.734 (a finger
29.4: poly R/12 7.95, each end 42.8 = stem 9.16 + cuts 33.7) + straps 0.110 + the left vertical
0.129 (the straps fed from the left vertical alone, an upper bound: a nodal solve of the five
straps and both verticals reads 0.233 for the two). design/cmos_loss.spice's Rpo is 0.97 ohm.
Magic's own resistance extraction (extresist, tolerance 1) of the drawn cell, with vss held ideal,
reads 1.24 ohm for the gate: it joins each finger's gate at one point, which counts the finger's
poly as lumped, not R/12.

Run: `make build/layout/lna_cmos/lna_cmos.gds` (log: build/layout/lna_cmos/magic.log), then
`signoff sim signoff/piano_tank.toml cmos --corner X --samples 0` (schematic) and the same on a
scratch copy with lna_cmos's layout key (extraction), X = tt, ss_hot, ff_cold: rcg_cover 1.241 /
1.143 / 1.362 on both netlists (1.197 / 1.116 / 1.291 before, with Rpo 0.792).
