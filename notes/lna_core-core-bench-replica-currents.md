# lna_core: the core bench's bias stand-ins after the replicas grew

Seen: with Mrep as four of M1's fingers and Mref as two sink units, `signoff run
signoff/lna_core.toml` passed DRC, LVS, extraction and its planted fault (mrep_finger_width),
but failed its row core_gain: 14.14 dB at ss_hot band 0 against 15 (6 values from 14.14 to
16.22 dB; 17.24 dB at least before).

Cause: benches/core.sp feeds the core ideal stand-ins of i_g1 and i_fb, copied from an op run of
the amplifier with one-finger replicas (i_g1 170.9 / 173.0 / 170.0 uA, i_fb 57.0 / 57.7 /
56.7 uA at tt, ss_hot, ff_cold). Four replica fingers at a quarter of their current run M1 at a
quarter of its density, so gm1 and the gain fall. The amplifier itself is unchanged: lna_bias
now sources four times i_g1 and twice i_fb (blk_bias_op at tt: 617.1 uA against 154.3, 112.2
against 56.1), and the ac bench reads the same gain and S11 as before within 0.01 dB.

Fix (the bench is not this change's file): the stand-ins scaled as the bias block scales them,
i_g1 four times (683.6 / 692.0 / 680.0 uA) and i_fb twice (114.0 / 115.4 / 113.4 uA), or re-read
from the amplifier's op deck as notes/lna_core-core-bench-bias-stale.md did. With them, scratch
copies of the sign-off run's own decks read core_gain 17.86 / 18.76 dB at tt, 17.45 / 18.99 dB at
ss_hot and 17.24 / 17.88 dB at ff_cold (bands 0 / 1): 17.24 dB at least, as before.

Run: `signoff run signoff/lna_core.toml`; then its run decks
(build/signoff/lna_core/spec/core/CORNER_band_B/run.sp) copied to a scratch folder with
`Ig1 vdd i_g1 {4*ig1}` and `Ifb vdd i_fb {2*ifb}`, and run with `ngspice -b`.
