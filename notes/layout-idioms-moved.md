# layout: the painting idioms and Rg1's solver moved out of lna_core.tcl

Seen: `layout/lna_core.tcl` was 1,547 lines, most of them the idioms that every drawn block needs
(the 5 nm snap, via stacks, tap rings, placing a generated device and reading its geometry back,
MIM columns, resistor ends) and `Rg1`'s nodal solver in Tcl, so the script did not read as the
core's floorplan, and the blocks still to draw would have copied them.

Cause: the core was the only drawn block, so its script held everything.

Fix: the idioms are `layout/idioms.tcl`, which defines procedures and draws nothing; each block's
script sets ROOT and TOP and sources it. It gained what the pfet blocks need and the core does not
call: `place` and `mos_local` read a pfet's pdiffc strips as an nfet's ndiffc, `pmos`, and
`ntap_ring`. `Rg1`'s network is `scripts/rg1.py`, which reads the geometry that `make layout` now
logs (`build/layout/lna_core.rg1.json`); `tests/test_rg1.py` solves an R-2R ladder, a licon ladder
and a one-finger network built by hand to their known answers, and holds the top level's `Rg1` to
the drawn geometry's within 5 mohm. `lna_core.tcl` is 1,088 lines.

Run: `make layout` before the move (commit 2326d1c) and after it (commit b686054), then `make
layout-xor XOR_REF=<the earlier lna_core.gds>` (layout/xor.py, KLayout on one thread, every layer
flattened and merged): 27 layers compared, 0 differing polygons.

The XOR's first version printed 0 for any pair of files: it read each layer into a region from a
layout that Python released when the function returned, and the regions came back empty. It was
found when the cascode's swap to nfet_01v8 (design review F21) also printed 0, though the lvt
implant (125/44) had gone. Fixed by keeping each layout alive beside its regions; the corrected
script printed 0 again for the move (b686054 against 2326d1c) and, for the swap, 1 differing
polygon on 125/44 of 113.14 um2, M2's lvt implant, and nothing else. `rg1.py` prints the same figures as the
Tcl solver did: 2.63 ohm with 2 licons a finger end (licons 0.70, poly 1.05, stems 0.32, mcon
0.07, straps, vias and g1m lines 0.49), 3.12 ohm with one.
