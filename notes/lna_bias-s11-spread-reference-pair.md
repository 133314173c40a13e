# lna_bias: the S11 spread under mismatch comes from the reference pair, not the replicas

Seen: 60 mismatch samples at ss_hot, band 0, seed 7, on the extracted core read S11 -7.85 dB at
their worst (sample 70030; nominal -9.40 dB, mean -9.24, sigma 0.48 dB), and the worst samples
were those of lowest gain (13.78 dB against 14.62 nominal): the whole bias moved, not one device.
`signoff sim signoff/piano_tank.toml ac --corner ss_hot --samples 60 --at band=0 --seed 7`.

Cause: the beta multiplier's pair. Its current moves as 2 dVt / (I Rs), with I Rs = Vov / 2 at
K = 4, and every current of the amplifier, so gm1, gm_fb and T, moves with it: one sigma of MN1's
threshold alone (5.5 mV for one 2.5/0.15 finger, put on as a gate offset in a scratch run at
ss_hot) moved S11 by 0.18 dB and the gain by 0.07 dB, where one sigma of Mrep moved S11 by
0.04 dB and of Mref by 0.02 dB. The same 30 samples rerun from
their run folders with parts of the circuit held to nominal (an instance's `mult` set to 1e6
makes the kit's mismatch term vanish and leaves the device as it is):

| held to nominal | S11 sigma | worst S11 |
|---|---|---|
| nothing | 0.44 dB | -7.86 dB |
| lna_bias replaced by ideal sources | 0.11 dB | -9.25 dB |
| MN1 | 0.17 dB | -9.03 dB |
| MN1 and MN2a-d | 0.09 dB | -9.19 dB |
| RS and RX1-6 | 0.43 dB | -8.00 dB |
| every pfet mirror unit | 0.44 dB | -7.86 dB |
| Mrep and Mref (the core's single-finger replicas) | 0.47 dB | -7.70 dB |

So the replicas inside the core (architecture: Mismatch) do not set the spread here, and drawing
Mrep as four of M1's fingers (about 0.4 mA more) would buy nothing measurable.

Fix: MN1 and the four MN2 units at 5.7/0.9: the W/L per unit of current that one 2.5/0.15 finger
had at 171 uA, at a third of the current (Iref 56 uA, one mirror unit), on 14 times the gate area,
so the pair's Vov and I Rs stay and its threshold spread falls by 3.7. RS is three units of the
replica stack's resistor in series (2.07 kohm), so vx = 4 Iref Rs as before. After, with the
design as it is at this note's commit: S11 over 60 samples at ss_hot -9.21 dB (default seed) and
-9.13 dB (seed 7; band 0 mean -9.63, sigma 0.15 dB), nominal -9.66 dB; the block's own current
at tt 0.24 mA.

Runs: the freeze table is a scratch rerun of the sample folders of the run above (30 samples);
after: `signoff sim signoff/piano_tank.toml ac --corner ss_hot --samples 60 --at band=0,1` and the
same with `--seed 7`; `signoff sim signoff/crossings.toml blk_bias_op --corner tt --samples 0`.

2026-12-24, the replicas drawn with more fingers anyway (design review F14): Mrep as four of M1's
fingers (i_g1 617 uA at tt) and Mref as two sink units (i_fb 112 uA), inside their arrays.
S11 over 60 samples at ss_hot, band 0 (band 1) sigma, and the worst of both bands:

| run | before | after |
|---|---|---|
| default seed, sigma | 0.194 (0.305) dB | 0.174 (0.270) dB |
| default seed, worst | -9.21 dB (sample 28) | -9.13 dB (sample 47) |
| seed 7, sigma | 0.175 (0.273) dB | 0.141 (0.221) dB |
| seed 7, worst | -9.06 dB (sample 70030) | -9.29 dB (sample 70035) |

The sigma falls by 10 to 20 % on both seeds and bands, more than the freeze table above gave
(the replicas held to nominal left 0.44 dB as 0.47, within that run's 30 samples), and the
worst over both seeds moves from -9.06 to -9.13 dB. The samples are not paired (new devices shift
every draw after them), so each worst is one draw of 60. Cost: 0.52 mA at tt, power 24.89 /
25.59 mW (23.96 / 24.66 before). Runs: `signoff sim signoff/piano_tank.toml ac --corner ss_hot
--samples 60 --at band=0,1` and the same with `--seed 7`, on each design, extracted core.
