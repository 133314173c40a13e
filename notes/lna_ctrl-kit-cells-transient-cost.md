# The flow's kit cells slow every transient of the amplifier

Seen (2026-12-24): with lna_ctrl as the flow's routed netlist on sky130_fd_sc_hd cells, the iip3
bench at tt band 0 took 3 min 32 s alone against 2 min 41 s with the hand-drawn decode (same
design otherwise, `signoff sim signoff/piano_tank.toml iip3 --corner tt --at band=0 --samples 0
-j 1` in two scratch copies run side by side; iip3_dbm 3.1006 and 3.1033). The sign-off's spec
stage grew from about 17 to 25 minutes (iip3 97 CPU-minutes over 24 runs, the trim bench 49).

Cause: the typed-out netlist had 188 transistor instances, every finger of the kit's output
buffers (buf_16, clkbuf_16) a line of its own, against 32 in the hand-drawn decode; the
amplifier's other blocks hold about 70.

Fix, in part: scripts/ctrl_spice.py joins each cell's parallel fingers into one instance with m
and mult, as the drawn core's extraction is joined: 42 instances, the same circuit (the flow
bench's LVS matches; blk_ctrl's delays and vectors unchanged at tt). The transient still costs
more than with the hand-drawn decode (3 min 17 s in the same comparison with junction areas
added to the cells' devices, not kept); the rest of CI's time was won back in the model bench
(notes/model-dc-sweeps-whole-amplifier.md).
