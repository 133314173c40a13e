# lna_feedback: S11 and the gain peak want the tank below the centre

Seen: with the bench's tank resonance (zero phase of v(tank)/v(g1)) on the centre, Zin is
52 - j9.7 ohm (band 0) and 49 - j9.2 ohm (band 1): s11_db -20.2 / -20.7 at the centre but
-14.1 / -15.9 at the worst point within +-50 MHz (always the low edge), and the gain from v_avail
peaks 4.7 % / 6.2 % above the centre (gain_peak_error_pct). With the tank 2 % low (ftune 0.98)
Zin becomes 54 - j1.4 / 51 - j2.3 ohm: s11_db -27.8 / -32.5 at the centre, worst within +-50 MHz
-18.0 / -20.6, and the gain peak 2.5 % / 4.1 % above the centre; gain at the centre +0.1 dB, NF
unchanged.

Cause: the fixed reactance at the input (Cgs1 about -7 ohm, Cin -3.9 ohm, Cc through the loop
-1.5 ohm) is capacitive; a tank a little below the centre makes Tz's phase add an inductive part
that cancels it (Design equations: Input, x > 0 at the centre). The gain peak sits above the
resonance because the coil's series Rs makes its parallel resistance rise with frequency and
because Zin, and with it v_g1, grows on both sides of the match.

Fix: none inside these blocks (Cin is already 21.8 pF; Cgs1 follows gm1). For the integration and the
tank: centre the tank about 2 % low, and define the peak row's "peak" (gain peak or tank
resonance) knowing they are 4.7-6.2 % apart here.

Run: `mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/input_fb_tt.sp`, then the
same with `set ftune=0.98` (e.g. `sed 's/^set ftune=1$/set ftune=0.98/' <deck> > b_det.sp`).
