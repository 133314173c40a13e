# lna_cmos: the drawn cell adds 41 fF on the tank, against 2 fF on the schematic

Seen: the extraction of the drawn cell (`make build/layout/lna_cmos/lna_cmos.spice`) holds
`C0 cg vss 40.96f` beside the 40 fingers; the schematic carried 2 fF (Cw_cg, "Rcg to the gate
strap, 20 um"). Seen at the gate port at 1.85 GHz (benches/blocks/cmos_cap.sp): 646.0 / 637.2 /
653.4 fF on the schematic and 687.0 / 678.1 / 694.4 fF extracted (tt / ss_hot / ff_cold). On the
tank (benches/tank.sp at tt, the cell's schematic against its extraction) band 0's f0 moves
-2.93 -> -3.97 % and band 1's +0.14 -> -1.85 %: -1.04 % and -1.99 %, as 41 fF at -0.027 and
-0.049 % a femtofarad. The model bench at tt, band 0: the transistors' peak offset -1.10 -> -2.15 %.

Cause: a contacted MOS gate's wiring, which the kit's model does not hold: by the extraction with
parts left out, about 13 fF from the gate fingers' poly beside the diffusion contacts' li and
metal1 (0.3 fF a strip), about 20 fF from the pads, the poly bars, the five metal1 straps and the
verticals to the substrate and the ring, and about 7 fF from the metal2 vss buses over the gates
and verticals. Tried: no bar row of licons 37.4 fF (but Rpo 1.48 ohm, notes/lna_cmos-rpo-licons.md),
vss buses 0.4 um wide with one via1 a strip 38.7 fF, diffusion contacts over 40 % of each strip
40.4 fF, narrower outer straps 40.8 fF: none is worth its resistance or its risk.

Fix: none in the layout; the cell keeps the 41 fF and says so (signoff/lna_cmos.toml: the row's
centre is the drawn cell, 687 fF at tt). The tank must be re-centred on it, about 2.5 fingers'
worth (16.2 fF a finger with its overlaps): for example Cmos at 40 fingers of 1.86 um (W 74.4)
gives back about 39 fF at the same layout, or the tank's other capacitors move. Pending for the
lead; not done here, since it moves both bands' centring.

Run: `signoff run signoff/lna_cmos.toml` (pex: lna_cmos.wiring_fF 40.96; cmos_cap 678.09 to
694.4 fF); `signoff sim signoff/lna_cmos.toml cmos_cap --corner tt,ss_hot,ff_cold --schematic`;
`signoff sim signoff/piano_tank.toml tank --corner tt --at band=0,1 --samples 0` against the same
on the scratch copy with lna_cmos's layout key; the variants by scratch copies of the script.
