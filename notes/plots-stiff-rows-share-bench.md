# plots.py: two ac runs at tt once the stiff supply's rows shared the ac bench

Seen: `make plots` stopped with "plots.py: 2 ac runs at tt band 0, not one" after the rows ending
in `_stiff` came in: `signoff sim ... ac` runs the bench at every row's conditions, so tt band 0
has a run on the bond wires (tt_band_0.0) and one on the stiff supply
(tt_band_0.0_lbond_0.0_rbond_0.0), and the script's glob found both.

Cause: the script picked the run folder by a name prefix.

Fix: it reads the bond wires' run by its exact folder name; scripts/datasheet_runs.py already
did (its `folder` builds the whole name).

Run: `make plots` (doc/ac_tt.png), 2026-12-25.
