# crossings: the follower's floor missed at a crossing that no run judged

Seen: on the first drawn design the follower's floor (row fb_floor, at least 1.5) read 1.448 at ff
MOS, high passives, 1.62 V, -40 C, band 1 (x_ff_high_lv_cold), a point of the crossing grid. The
sign-off run never saw it: it was not a corner of signoff/piano_tank.toml, and `make crossings`
runs only the ac, noise, sp and silicon benches, not the follower bench. Found by the noise and
power redesign's own run of the follower bench at every corner of signoff/crossings.toml.

Cause: the grid's table judges the rows whose benches it runs; the worst point of a row it does
not run (fb_floor, fb_headroom, loop_pm, iip3, startup) is not picked from it.

Fix: after the redesign the floor reads 1.542 there, and the point is kept as a corner of
signoff/piano_tank.toml, so every row runs at it in CI. The follower and loop benches were run at
every grid point once on the redesigned amplifier (`signoff sim signoff/crossings.toml follower
--samples 0 --at band=0,1`); their least points are named in the review table (F19).

Run: `signoff sim signoff/crossings.toml follower --corner x_ff_high_lv_cold --samples 0 --at band=1`.
