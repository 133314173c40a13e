# lna_bias: start-up late at ss_cold after a 10 ns ramp (on_ratio 0.92)

Seen: in the whole amplifier, `startup` at ss_cold with tramp = 10 ns read on_ratio 0.923; the
block bench with ideal loads had read 0.99998. Probing the run: the bias stayed near zero
current for 0.5 us, then g1 and vcas were still rising 2 us after the ramp.

Cause: three things. The start-up pull-up SP2 was gated by vcn, which the ramp coupled up to
0.85 V: at ss, -40 C, 1.62 V that leaves SP2 below threshold, so the start-up never fired and the
reference crept on by leakage. Then g1 settled through Rb = 9.9 kohm into Cin + Cc (29 pF,
0.29 us) and vcas through its 38 kohm source into 5.5 pF (0.21 us), and M1's current follows
both.

Fix: SP2's gate moved to y (the K side's follower gate: near 0 V while the reference is off,
above 1.3 V once on, so the start-up still draws nothing when on); Rb 9.9 -> 4.1 kohm (noise
share about 0.01); Cvcas 3 -> 1 unit (1.8 pF). on_ratio now reads 0.9997 or more at every corner
and both ramps.

Run: `signoff sim signoff/piano_tank.toml startup --samples 0`; the probing was a copy of the
ss_cold run deck with added `meas` lines.
