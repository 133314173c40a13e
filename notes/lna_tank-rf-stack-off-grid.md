# lna_core: Rf at 3.9 um drew with neither end connected

Seen: with Rf's length 3.9 um (was 3.25 and 4.0), `make extract` wrote Rf between two nets of
its own (a_13424_25307#, a_13424_26487#, named after its end pads), with sfb and Cc's bottom
plate on other nets: both ends open. Magic's own view showed metal1, via1 to via3 and metal4
stacked on the pads; the GDS that the extraction reads held no via1 or via3 cut there.

Cause: the via stacks on Rf's ends are centred on the generator's pads, whose centre for this
length lies off the 5 nm grid (y 127.6175 um). The 0.26 um via1 and 0.32 um via3 regions then snap
to 0.255 and 0.315 um, too small for a cut with its enclosure, and the GDS writer drops them.

Fix: the Rf wiring in layout/lna_core.tcl snaps both stacks' centres to the grid first. The
extraction holds Rf from sfb to rfc again, and `signoff run signoff/lna_core.toml` passes.

Run: `make layout extract`, then `grep res_high_po_5p73 build/layout/lna_core.spice`; the GDS
read with KLayout for via1 (68/44) and via3 (70/44) over the pads.
