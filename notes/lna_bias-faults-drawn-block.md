# lna_bias: the planted bias faults gave no value once the bias was drawn

Seen: the first `signoff run signoff/piano_tank.toml` with lna_bias's layout key ended FAIL on
faults: no_startup and pd_sink_tied_on "went from pass to fail" on no item, because every run of
their rows gave no value: "build/layout/lna_bias/lna_bias.spice is not an extraction of this cell
(nfet_01v8: 18 in the layout, 16 in the schematic)".

Cause: both patches changed design/lna_bias.sch alone, and their build was `make netlist`. Once the
bias is drawn, the amplifier simulates its extraction, which signoff matches against the
schematic; the copy's patched schematic no longer matched the unpatched layout, so the fault
crashed instead of reaching the circuit (a crash is no catch).

Fix: the slips are made in the drawn block too. layout/lna_bias.tcl draws every device's wires from
the netlist's nodes, so pd_sink_tied_on (MFS's gate on vdd) needs the schematic's change alone;
no_startup also takes SI and SIY out of the script's size table and its row of small devices. Both
builds are `make design/lna_bias.spice build/layout/lna_bias/lna_bias.spice`, which draws and
extracts the copy's bias again.

Run: each patch applied in a worktree with that build, then `signoff sim signoff/piano_tank.toml
startup --corner tt` (on_ratio 0.0016 and 0.0014 for the two ramps, against 0.95) and `... pd
--corner tt` (pd_leak 18.5 uA against 10); `signoff run signoff/piano_tank.toml`: faults 5 of 5.
