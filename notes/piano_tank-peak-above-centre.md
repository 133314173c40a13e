# piano_tank: the gain peak sat 5-8 % above the centre at integration

Seen: the first whole-amplifier run at tt read peak_error_pct 5.1 (band 0) and 7.9 (band 1),
with S11 -12.4 / -12.5 dB within 50 MHz.

Cause: two things add. The tank block was centred with a 0.15 pF stand-in for the input stage
and feedback follower, which add about 0.12 pF; and the shunt-feedback loop, which flattens the
gain curve, moves the gain peak above the tank's own resonance (the tank bench reads the tank
3.3 % low in band 0 and 5.0 % low in band 1 at tt while the gain peaks at the centre).

Fix: the tank was sized in the whole amplifier, for the gain peak (the row) rather than the bare
tank: an ideal capacitor swept on `tank` showed about 150 fF more in both bands and 20 fF more in
band 0 alone; Cmos went from 78 to 96 um (39 to 48 fingers) and Csw from 20.73 to 20.95 um.
At tt the peak now reads 0.2-0.8 % and S11 -19 to -20 dB.

Run: `signoff sim signoff/piano_tank.toml ac --corner tt --at band=0,1 --samples 0` (before and
after); the sweep of the added capacitance was a scratch deck built from that run's deck.
