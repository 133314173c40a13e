# lna_cmos: the drawn blocks pulled both bands' peaks down by 1.4 and 2.4 %

Seen: with lna_cmos and lna_output on their extractions, `signoff sim signoff/piano_tank.toml ac
--corner tt --at band=0,1 --samples 0` read the gain peak 2.52 % (band 0) and 3.08 % (band 1)
below the centres, against 1.15 and 0.67 % with both as schematics (the cascode already on
nfet_01v8).

Cause: the drawn MOS capacitor carries 41 fF of gate wiring (notes/lna_cmos-gate-wiring-capacitance.md)
where its schematic had a 2 fF estimate, and the drawn follower puts about 16 fF more on the tank
than its schematic (notes/lna_output-tank-wiring.md): about 55 fF, which moves band 1 (C1 about
1 pF, Cmos 0.6 of it) twice as far as band 0.

Fix: Cmos from 40 fingers of 1.98 um to 40 of 1.795 um (W 79.2 to 71.8), which takes the same
capacitance off both bands, with Rcg (1/W) and Rpo (0.95 ohm, from the drawn gate) following it in
design/cmos_loss.spice, the cmos bench's probe device, and cmos_cap's bounds about the new value
(627.4 fF at tt). A first step to 72.4 um left band 0's midpoint over the grid at -0.16 %; 71.8 um
put it at -0.07 % (-0.05 % after band 1's base sink grew).

Run: `make crossings` after each step (doc/crossings.md): band 0's span over both netlists -5.34
to +5.24 % about -0.05 %, band 1's -2.82 to +2.75 %.
