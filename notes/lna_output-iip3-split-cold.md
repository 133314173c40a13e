# lna_output: the follower's IIP3 at its gate under its +14.5 dBm split at cold, high-R corners

Seen: with the follower at 2.4 mA at tt (3.0 before), blk_output_iip3 reads the follower alone at
+12.97 dBm at its gate at ss_cold band 1, +13.82 at ss, high passives, 1.98 V, -40 C and +14.20
at ff, high passives, 1.98 V, -40 C (the budget's split: at least +14.5; +18.47 at tt, +19.57 at
ff_cold). The amplifier's IIP3 on the extracted core fell with it at those corners: band 1,
-5.51 dBm at ss_cold (-0.73 before), -4.80 (+0.27), -4.05 (-1.24), and 2.27 at ff_cold (5.16);
least over every corner of signoff/crossings.toml -5.51 dBm against the row's -12 dBm.

Cause: the follower's current follows the constant-gm reference, which gives it least at cold,
high-resistor corners (1.51 mA at ss_cold); its linearity goes with its overdrive, and at 0.8 of
its old current it is now the stage that sets the amplifier's IIP3 there. The 0.7 mA taken off
it at tt is what holds the power line (25.24 mW at tt, band 1, against 26 mW).

Fix: none taken: the row keeps 6.5 dB. Bringing the split back at ss_cold would take about 0.4
mA more at tt (about 0.7 mW), which leaves the 26 mW power line under 0.1 mW of room.

Runs: `signoff sim signoff/crossings.toml blk_output_iip3 --corner ss_cold,x_ss_high_hv_cold,
x_ff_high_hv_cold,tt,ff_cold --samples 0 --at band=1`; `signoff sim signoff/crossings.toml iip3
--samples 0 --at band=0,1` (every corner), and the same four corners on the first cut's tree.
