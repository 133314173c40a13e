# cmos bench: the device probes do not exist on the extracted cell

Seen: benches/cmos.sp read the channel's gds and the gate's cgg as
`@m.xcmos.xcmos.msky130_fd_pr__nfet_01v8[...]`, and Rcg + Rpo across `xcmos.cg`, an inner net of
lna_cmos. Drawn and extracted, lna_cmos holds `X0 vss cg vss vss ... m=40` (signoff renumbers
devices and flattens the cell), so both probes would stop the run, and with Rcg and Rpo gone from
the cell (design review F26) the bench would have read nothing of them.

Cause: the bench read what only the schematic has.

Fix: the bench instantiates design/cmos_loss.spice and lna_cmos side by side, on its own nets tank
and cg, which survive extraction: Rcg + Rpo as the real part of v(tank) - v(cg) over the branch's
current, and C as the cell's capacitance at its port cg (Im Y / w at 2.45 GHz). The channel's
conductance at Vds = 0, which only the intrinsic device has, comes from Mch, a kit nfet_01v8 of
Cmos's geometry beside the cell, gate at vdd. The port's C holds the kit model's overlaps (646 fF
at tt against cgg 607 fF) and, extracted, the gate's wiring (687 fF), so c_kept_pct errs low:
99.81 % on the schematic and 99.78 % on the extraction at tt (99.83 % before, from cgg).

The same probe in benches/blocks/tank_f0.sp took Cmos's branch as j w cgg v(cg), which left the
overlaps (39 fF) in the rest: Cmos's band-0 share at tt read 0.332. The branch's current is now
read through a 0 V source at lna_cmos's port: 0.348 on the schematic, 0.362 extracted.

Run: `signoff sim signoff/piano_tank.toml cmos --corner X --samples 0` and the same on the scratch
copy with lna_cmos's layout key, X = tt, ss_hot, ff_cold; `signoff sim CONFIG blk_tank --corner tt
--at band=0 --samples 0` on both.
