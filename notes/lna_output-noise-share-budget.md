# lna_output: the output stage's share of F - 1 stays over the 0.08 budget line

Seen: the budget (architecture: Budgets, noise) asks the output stage for at most 0.08 of F - 1
at tt, band 0, on the schematic core. The first cut read 0.205 there (Mo 0.101, its sink Ms
0.102) and 0.44 at ff, high passives, 1.62 V, 105 C.

Three attempts (`signoff sim signoff/crossings.toml noise --corner tt --samples 0 --at band=0
--schematic`, nf_share_out; the first two as scratch sizes):

| attempt | output stage's share at tt, band 0 | of it: Mo / sink (Ms and its resistor) |
|---|---|---|
| 1: sink over 59 ohm (gm_s Rso about 1.4), Mo 20 fingers at 2.4 mA | 0.152 | 0.114 / 0.037 |
| 2: as 1, Mo 30 fingers | 0.128 | not split |
| 3: as 1, Mo 32 fingers, and M1's 64 fingers ahead (more gain before the follower) | 0.119 | 0.089 / 0.031 |

Attempt 2 put 27 fF more on the tank and took S11 at ss_hot to -8.73 dB
(lna_output-follower-gate-on-tank); attempt 3 is the design, with the tank's load held by M2's
fewer fingers. Best: 0.119 at tt band 0 (0.101 band 1), 0.19 at ff, high passives, 1.62 V,
105 C (0.44 before), 0.21 at ss_hot.

Cause: the sink's noise, which the budget line names, is down to 0.031; what is left is Mo's own
channel noise, gamma / gm_o referred through the gain ahead, 0.089 (0.013 of it flicker) at
gm_o = 32 mS. Under 0.08 in all needs gm_o about 1.5 times higher: about 1.2 mA more at tt (2.2
mW, past the 26 mW power line, which holds 25.24 mW now) or a gate about twice as wide (some
50 fF more on the tank, which must not grow). Not met; the NF aim itself (5.2 dB at every point
of the grid) is met with 0.1 dB to spare.
