# lna_input: the 5.2 dB NF aim against the gain peak at ff_cold

Seen: with the new reference and output stage in place, NF on the extracted core still read
5.34 dB at ss, low passives, 1.62 V, 105 C and 5.27 dB at ss_hot (band 0; aim 5.2 dB). M1 at 72
fingers at the same current (i_g1 cut to match, M2 64 fingers) read 5.03 / 5.00 dB, but the gain
peak at ff_cold band 0 went to 7.48 % (limit 6 %; seven points of the grid over 6 %), and the
follower's floor at ff, high passives, 1.62 V, -40 C, band 1 to 1.485 (row 1.5).

| M1 / M2 fingers | NF x_ss_low_lv_hot | NF ss_hot | peak ff_cold | peak span (band 0) | floor |
|---|---|---|---|---|---|
| 60 / 72 | 5.34 dB | 5.27 dB | 5.70 % | 10.72 % | 1.541 |
| 72 / 64 | 5.03 dB | 5.00 dB | 7.48 % | 11.48 % | 1.485 |
| 60 / 72 lvt | 5.13 dB | 5.21 dB | 5.80 % | 10.53 % | 1.559 |
| 64 / 72 lvt | 5.01 dB | 5.12 dB | 6.23 % | 10.72 % | 1.545 |
| 64 / 72 lvt, Mo 32 fingers | 4.98 dB | 5.10 dB | 5.77 % | 10.61 % | 1.542 |

(the first cut: 5.41 / 5.30 dB, peak 5.69 % at ff_cold and 6.23 % at ss, low passives, 1.98 V,
-40 C, span 11.37 %)

Cause: T = gm1 ZL A_fb and the loop's lag (Rf' into Cgs1, the follower's source node) move the
peak up where T is largest, at the low-resistor corners; more fingers raise both gm1 and Cgs1.
On the extraction at ff_cold band 0, 30 fF off M1's gate moves the peak by -0.18 %, 40 fF off
the follower's source by -0.28 %, 20 fF off the tank by +0.63 % (scratch runs with a capacitor
added to the core's netlist). At the highest-current crossing M1 was also near triode: vcas clips
at 1.49 V there, and the cascode's Vgs left M1 0.13-0.16 V over Vdsat.

Fix: M2 (and lna_bias's replica M2R) as nfet_01v8_lvt: where the replica stack sets vcas nothing
changes, and where the supply clips it M1 keeps 0.23 V over Vdsat; then four more fingers on M1
(64, at 8.1 mA), and Mo at 32 fingers, which puts back on the tank about what M2's 12 fewer
fingers took off, so the grid sits where it sat: NF 5.10 dB at worst (ss_hot band 0), peak
5.77 % (ff_cold band 0), band-0 span 10.61 % on the extraction and 12.10 % over both netlists
(12.88 before).

The input stage's budget line (architecture: Budgets, noise: about 0.93 of F - 1 at tt, band 0,
gm1 up about 15 %) is not met: its share on the schematic core reads 1.05 at tt (1.07 before;
gm1 54 mS against 52), 1.00 at 72 fingers (gm1 57.6 mS, +11 %), and 0.93 would need about 80
fingers, which by the table above moves the gain peak at ff_cold up by some 2.5 %. The
new reference moves gm1 most where the first cut's was least: against the first cut, gm1 reads
+21 % at ff, high passives, 1.62 V, 105 C (50.1 against 41.5 mS), +3 % at ss_hot (45.5 against
44.0) and +3 % at tt (53.6 against 52.1); NF at ss_hot came down mostly through the output stage
and the lvt cascode.

Runs: for each size, after `make netlist layout extract`:
`signoff sim signoff/crossings.toml ac --corner ff_cold,x_ss_low_hv_cold,ss_hot,tt --samples 0
--at band=0`, `signoff sim signoff/crossings.toml noise --corner x_ss_low_lv_hot,ss_hot
--samples 0 --at band=0,1`, `signoff sim signoff/crossings.toml follower --corner
x_ff_high_lv_cold --samples 0 --at band=1`; the spans from the ac bench at every corner of
signoff/crossings.toml, and over both netlists from `make crossings` (its table not committed).
