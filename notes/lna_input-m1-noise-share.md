# lna_input: M1's noise share is 1.05, budget 0.46

Seen: the block bench at tt, code 01, prints nf_db 3.63 dB (band 0) and 3.52 dB (band 1) at the
tank, F - 1 = 1.31 / 1.25, against 0.86 for the shares the input and feedback own. The .noise
contributions split F - 1 as: M1 1.05 / 1.02 (channel thermal 0.86, flicker still 0.16 at
1.85 GHz), Rf 0.08 / 0.07, Mfb 0.04 / 0.05, sinks 0.03, M2 0.01-0.02, replica and Rb 0.005,
bench coil and Rq 0.08 / 0.07. Everything but M1 is within its budget line.

Cause: with gm1 = 44.4 mS and T = 7.4, gamma(1 + 1/(1+T))^2/(gm1 Rs) reads 0.46 for gamma 0.8.
The kit's nfet_01v8 at L = 0.15 and 129 uA/2.5 um gives an effective gamma of about 1.5 in
.noise, and its flicker noise is not negligible at 1.85 GHz.

Fix: none inside the 7.0 mA budget. Options at integration: more M1 current (F - 1 of M1 goes
as 1/gm1), or accept the tt NF of about 3.7 dB with the later stages; ss_hot x 1.5 then gives
about 4.8 dB against the 5.5 dB limit.

Run: `mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/input_fb_tt.sp`
(lines nf_db_*, f1_*_b0, f1_*_b1)
