# lna_cmos: the source and drain contacts' resistance is in no netlist

Seen: with every finger's source and drain at vss, the tank's current through Cmos leaves the
channel through the diffusion strips' licons (185 ohm a cut in the kit's Magic extraction values,
five to a 1.98 um strip), the strips' via1 and the metal2 buses to the ring. By hand, 44 strips
each carrying a finger's current: about 0.9 ohm in series with Cmos; Magic's own resistance
extraction (extresist, tolerance 1) of the drawn cell reads 2.24 ohm for that side with the gate
held ideal (and 3.48 ohm for both sides, against 0.38 ohm for the kit model alone, at 1.85 GHz).

Cause: neither the kit's model (its rsh of 1 ohm/sq is the diffusion's, no contacts) nor the
capacitance-only extraction holds contact resistance, and design review F26 moved only Rcg (the
channel) and Rpo (the gate) into design/cmos_loss.spice. Each ohm in series with the 0.65 pF costs
about 0.1 to 0.2 dB of gain (the branch's Q, about 130 ohm of reactance at 1.85 GHz over its resistance, against ZL about 200 ohm).

Fix: not made here. The cmos rows define rcg_cover as (Rcg + Rpo) / (R_ch/12) with at most 1.5;
with the contacts in cmos_loss (a third resistor, Rsd, 0.9 ohm) it would read about 1.73 at
ff_cold. Pending for the lead: add Rsd to cmos_loss.spice with the row's bound re-derived (or the
bench reading Rcg + Rpo alone), and settle the hand figure against extresist's, which joins each
finger's drain and source at one node.

Run: Magic extresist on build/layout/lna_cmos/lna_cmos.gds in a scratch folder, then a 1.85 GHz
.ac of the cell's port at tt (gate at 1.8 V) with the vss or the cg nodes joined.
