# piano_tank: Re Zin follows the resistor corner, and S11 missed at ss_hot

Seen: with Rf = 313 ohm, Re Zin at the centre read 63 ohm at tt, 103 / 97 ohm at ss_hot, 80 / 75
ohm at ss_cold and 47 / 49 ohm at ff_cold (band 0 / band 1); S11 within 50 MHz was -6.7 dB at
ss_hot band 0, and the four trim codes spanned only 0.85 dB there.

Cause: Zin = Rf'/(1+T). With a constant-gm bias every gm scales as 1/R, so T = gm1 ZL A_fb holds
while Rf' = Rf + 1/gm_fb scales with the poly corner (+13.8 / -14.8 % sheet) and its temperature
coefficient; at ss_hot T also falls (gm1 drops about 11 % from cold to hot). The trim moves
only 1/gm_fb, a third of Rf', by 4-12 % a step (see lna_feedback-trim-weak), so it cannot take
out a 2:1 spread.

Fix (first cut): Rf lowered to put Zin between the extremes. 210 ohm read S11 -9.8 dB but NF
5.37 dB at ss_hot, 250 ohm -8.6 dB and 5.24 dB; 230 ohm was kept. The trim search now picks 11
for tt and ss and 00 for ff: every process ends at an end of the range, which the search prints.
Open for the corners issue: a trim with a lever on Rf' as a whole (switched Rf segments or a
larger 1/gm_fb share), and a smaller spread of T with temperature.

Run: `signoff sim signoff/piano_tank.toml ac --at band=0,1 --samples 0` (Zin from each run's
ac.raw) and `make trim`.
