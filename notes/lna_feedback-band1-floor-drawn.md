# lna_feedback: band 1's follower floor under 1.5 once the cascode and the blocks changed

Seen: the trim search over the crossings (`make trim TRIM_CONFIG=signoff/crossings.toml`, after the
cascode moved to nfet_01v8 and lna_bias, lna_output and lna_cmos were drawn) found no code of the
ff process with high passives that meets every row: fb_floor at x_ff_high_lv_cold band 1 read
1.49 at code 11, the top of the range, against 1.5 (1.53 before).

Cause: `signoff sim CONFIG follower --corner x_ff_high_lv_cold --at band=1 --samples 0` on each
step: 1.527 on the design before this issue (commit 2326d1c); 1.509 with the nfet_01v8 cascode
(ed4c99c: the peak signal current 1.071 to 1.085 mA); 1.485 with the drawn blocks, of which the
drawn bias's extraction takes 0.7 % of i_fb (1.636 to 1.625 mA; the bias's extraction runs 0.6-1 %
under its schematic) and the drawn follower and MOS capacitor the rest through the signal current
(1.094 mA). Scratch configurations with one drawn block put back as its schematic read 1.491 (bias),
1.495 (output) and 1.479 (MOS capacitor).

Fix: the band-1 base sink Mb1 from 48 to 50 units (25 a side of the reference: 12 pairs and a
single), 4 % more base current in band 1 only. The trim stays on the feedback gm, the follower is
not starved, and band 0 is untouched.

Run: the same bench at x_ff_high_lv_cold and ss_cold, band 1: floor 1.517 (i_dc 1.683 mA, i_pk
1.109 mA) and 1.572; `signoff run signoff/lna_core.toml`: SIGNOFF PASS with the new sink array
(LVS match, area unchanged, 53,659 um2).
