# lna_output: the drawn follower's intercept 2.5 dB under its schematic's

Seen: the amplifier's IIP3 at ss_cold band 1 fell from -6.04 dBm to -8.47 dBm when lna_output's
extraction replaced its schematic (`signoff sim CONFIG iip3 --corner ss_cold --at band=1 --samples
0`: -8.47 dBm with every block drawn, -8.41 with the bias's schematic, -8.51 with the MOS
capacitor's, -6.13 with the follower's). The follower alone (`blk_output_iip3` at ss_cold band 1,
-10 dBm at its gate) reads +11.00 dBm drawn against +13.47 dBm as its schematic, at about the same
gain (-2.07 against -1.97 dB).

Cause: the extraction puts about 112 fF more on `out`: 44 fF to the sink's source node nso (Ms's
drain and source strips and buses side by side), 37 fF to vdd (Mo's drain and source strips), 14
fF to i_out, 10 fF to vss and 6 fF to tank. Into a load of 200 fF and the devices' own, Mo then
swings about a third more current for the same output, and its third-order term grows with it.

Fix: none in this issue. The row holds with 3.5 dB to spare (-8.48 dBm at ss_cold band 1 against
-12 dBm), and the follower's own budget line of +14.5 dBm at its gate was already missed (12.97
dBm on the schematic). A layout with the sink's source bus and the output bus apart, and Mo's
drain strips fed from the other side, would take back part of it; it stays on the pending list
(budget_iip3_follower) with the drawn figure.
