# iip3: the row's two-tone transient shortened to one common period after 200 ns

Seen: CI took 26 min 24 s on 8 cores, and the iip3 row was most of it: 24 runs (12 corners, two
bands) of 1.33 us at 5 ps, about 220-230 s of CPU each on the extraction (88 CPU-minutes). A third
band adds half as much again (design review F22).

Cause: the bench settled 1 us with the tones on and took eight 40 ns common periods (320 ns) for
its spectrum. The settling was for the output's 100 pF DC block, which the transient, starting
from the operating point, finds already charged; and the tones and products (fc -+ 25 MHz, fc -+
75 MHz) fall on bins of any whole number of 40 ns periods, so one period holds the spectrum
exactly once the circuit has settled. (A 20 ns window, which the plan first named, is not a
common period: 36.5 cycles of 1.825 GHz, and the FFT refuses it.)

Fix: the bench runs `tran 5p 240n 0 5p` from the operating point and the post takes one period
from 200 ns (rfmeas.twotone: SETTLE_S 200 ns, PERIODS 1), as the trim search's transient does
(the search keeps its 10 ps step; notes/trim-iip3-short-transient.md).

Run: in a clean worktree of commit ed4c99c (the cascode on nfet_01v8, every block but the core a
schematic), `signoff sim signoff/piano_tank.toml iip3 --corner tt,ss_cold,ff_cold --samples 0
--at band=0,1 -j 6`, once with the old deck and once with the new:

| corner, band | 1 us + 320 ns (dBm) | 200 ns + 40 ns (dBm) | difference (dB) |
|---|---|---|---|
| tt, 0 | 3.0583 | 3.0590 | +0.0007 |
| tt, 1 | -0.4884 | -0.4862 | +0.0022 |
| ss_cold, 0 | -1.9654 | -1.9645 | +0.0009 |
| ss_cold, 1 | -6.0407 | -6.0380 | +0.0027 |
| ff_cold, 0 | 5.4322 | 5.4324 | +0.0002 |
| ff_cold, 1 | 1.7327 | 1.7334 | +0.0007 |

Within 0.003 dB everywhere, against the 0.2 dB allowed. CPU: 23.1 minutes for the six long runs
(about 230 s each), 4.8 minutes for the six short ones (about 48 s each), a fifth.
