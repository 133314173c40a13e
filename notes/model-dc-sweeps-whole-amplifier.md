# The model bench's DC sweeps re-solved the whole amplifier at every point

Seen (2026-12-24, `signoff run signoff/piano_tank.toml` after the control decode became the
flow's kit cells): the model bench took up to 254 s a run (tt 18 s, ff_cold and
x_ff_high_lv_cold 200-250 s), and the planted fault wire_load_typo, which reruns the model row
at all 24 corner-band runs one after another, kept the faults stage going for over 20 minutes;
with the spec stage at 25 minutes, CI would have taken about 45 minutes. At ff_cold each of the
four 13 x 13 DC sweeps took about 50 s against 2 s at tt.

Cause: the replicas of M1, the cascode and the two followers were fed by voltage-controlled
sources copying the amplifier's node voltages, in the block runs' own deck, so every one of the
169 points of each sweep solved the whole amplifier (bias loop, control cells and all) again,
for four transistors whose terminals don't move with it.

Fix: the block runs print each replica terminal's operating-point voltage (12 digits), and a
second deck (model/blocks.py, dc_deck) holds the replicas alone on fixed sources at those
voltages. Same figures: `signoff sim signoff/piano_tank.toml model --corner
tt,ff_cold,x_ff_high_lv_cold --at band=0,1 --samples 0 -j 6` gave gain_error_db 0.0292 / 0.0313
/ 0.0415 / ... and model_iip3_dbm 3.6316 / 0.1538 / 7.2446 / -4.4083, against the sign-off run's
0.0292 / 0.0313 / 0.0416 and 3.6316 / 0.1535 / 7.2449 / -4.4081 (within 0.0004 dB); the six runs
took 36 s on six cores, ff_cold included.
