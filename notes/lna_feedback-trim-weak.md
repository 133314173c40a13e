# lna_feedback: the trim moves Zin by only 1-2 ohm a step

Seen: stepping the trim code 00 -> 11 moves Mfb from 0.81 to 1.42 mA (band 0) and 0.41 to
1.02 mA (band 1), gm_fb by +10/+7/+5 % and +26/+15/+10 % a step, but Re Zin by only
53.5 -> 51.0 ohm (band 0) and 53.1 -> 46.4 ohm (band 1). S11 at the centre spans 0.7 dB and
1.2 dB over the four codes; a trim search will see nearly flat S11 against the code.

Cause: the trim acts on Rf' = Rf + 1/gm_fb only through 1/gm_fb, which is 30-36 % of Rf'
(141 of 454 ohm, 178 of 491 ohm), and gm_fb grows only as about I^0.4 (velocity saturation at
L = 0.15; L = 0.3 and 0.5 gave the same 55-60 ohm change of 1/gm_fb over 0.6-1.1 mA). The base
sinks use the same lever for the band change, which is why band 0 needs 1.0 mA and band 1 0.6 mA.

Fix (first cut): accepted; the nominal code is 01, so ss and ff can move both ways, and the
S11 residual at tt is set by the reactance (-9 to -10 ohm), not by the real part. If the trim must
cover more, it needs a lever on Rf itself (switched Rf segments) or a larger 1/gm_fb share (more
noise from Mfb); both change the architecture's trim line, so they are decided at integration.

Run: `mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/input_fb_tt.sp`
(lines zin_re_ohm_*, gmfb_ms_*, s11_db_*)
