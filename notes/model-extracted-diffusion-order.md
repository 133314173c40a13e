# model: the cascode's replica read its current the wrong way round

Seen: the first DC sweep of the cascode's replica gave a drain current that rose with its source
voltage (+79 mS where -(gm + gmbs + gds) was due), and the model's IIP3 moved by several dB
with it.

Cause: the extraction names M2's diffusions the other way round from the schematic (its first
terminal on d1, M1's drain, its third on tank); the kit device reports its current in the
direction it conducts, so a sign taken from the netlist's terminal order was wrong for it and
right for M1.

Fix: each replica reads its current through a 0 V source in series with the terminal on the net
that the model calls the drain (tank for the cascode, vdd for the followers, d1 for M1), so the
current is the one drawn from that net whatever the layout calls the terminal. Every other probe
of the model finds devices by the nets they touch, not by their terminal names.

Run: the model bench's block runs (blocks/dc_m2.raw) at tt.
