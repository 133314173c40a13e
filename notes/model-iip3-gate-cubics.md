# model: IIP3 from gate-voltage cubics read 3.6 dB off either way

Seen: at tt, band 0 the two-tone bench reads 5.99 dBm. The model's IIP3 from M1's drain current
as a cubic in its gate voltage alone read 9.3 dBm (the followers linear); adding both followers
as cubics in their gate-source voltages read 2.0-2.3 dBm.

Cause: a source follower's source swings nearly with its gate, so its bulk-source and
drain-source voltages move as much as its gate-source voltage does, and their nonlinear terms
partly cancel the gate's; a cubic in the gate alone (drain and bulk held) leaves that out and
doubles the followers' distortion. M1's drain (d1) also swings about as much as its gate, since
the cascode's gds at L = 0.15 um lets the tank reach back.

Fix: each nonlinear device (M1, the cascode, both followers) is a polynomial of third order in
the two terminal voltages that the signal moves (M1's gate and drain, the cascode's source and
drain, each follower's gate and source), fitted to a 13 x 13 DC sweep of a replica held at the
amplifier's node voltages, and the Volterra terms carry the bilinear and trilinear forms. The
model reads 6.21 dBm at tt band 0 and 3.91 dBm band 1 (bench 5.99 / 3.60 dBm in the README's
run). The cascode's gate (vcas) and the followers' drains (vdd) are held still in it.

Run: `signoff sim signoff/piano_tank.toml model --corner tt --at band=0,1 --samples 0 -j 2`
(model_iip3_dbm); the bench's figure from the README's `signoff run`.
