# lna_ctrl: the routed GDS streamed the flow platform's copy of the cells

Seen: Magic's full DRC (the kit's rules) of the first routed 6_final.gds flagged two boxes of
licon.8a (poly overlap of a poly contact) inside the placed sky130_fd_sc_hd__buf_16 that drives
sw. The same cell read from the kit's own GDS is clean of licon.8a in Magic. The router's DRC
(its LEF rules) read 0, and the LVS matched, so neither showed it.

Cause: the ORFS platform sets GDS_FILES to its own copy of sky130_fd_sc_hd.gds, which is not the
kit's (the files differ), and the final merge streams the cells from it.

Fix: flow/lna_ctrl/config.mk overrides GDS_FILES with the kit's
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds (the platform's config.mk
sets it after the design's, so `override`). The netlist is unchanged (same 6_final.v); Magic's DRC
of the new GDS flags nothing, and the flow bench now prints it (magic_drc, row ctrl_magic_drc).
Not done: the platform's LEF (sky130_fd_sc_hd_merged.lef) is still the one the flow places and
routes with; the LVS of the GDS against the kit's cell netlists matches.

Run: `make ctrl`, then `python3 scripts/ctrl_flow_bench.py` (magic_drc = 0, lvs_mismatch = 0).
