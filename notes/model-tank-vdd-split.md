# model: the tank-vdd pair's split put 4.5 % of the band-0 peak on the junctions

Seen: the first `make sweeps` split the band-0 peak of ss MOS with low passives into MIM +3.08 %,
junctions +4.52 % and the rest -2.52 %, where every other process read junctions under 0.02 %;
the model's element "rq" read -29 mS and 257 fF there, the tank's own shunt +32 mS and -68 fF
(x_ss_low_hot at 1.8 V, 27 C).

Cause: the tank-vdd pair is driven both ways: the followers' drain currents come from vdd as the
tank moves, and the cascode's current moves with vdd, since vcas follows vdd (31.6 mA per volt
there, 3.9 at tt). With the branch read from one side only, the cascode's drive landed in Rq's
branch and the tank's shunt made up for it. The assembled model was still the measured blocks
(gain error unchanged), but moving one group of elements from another run broke the pairing.

Fix: the cascode's drive from vdd is read where it enters d1 (d1 has no other path to vdd) and
taken as known for the tank-vdd pair (MIRRORED in model/amplifier.py), so Rq's branch is Rq's:
2.08 mS at tt, 2.48 mS at x_ss_low_hot; the tank's shunt conductance about 0. The sweeps move
the junctions' capacitances as a group and leave the devices' conductances to the rest.

Run: `make sweeps` (doc/sweeps.md); the element values from the model bench's model.json.
