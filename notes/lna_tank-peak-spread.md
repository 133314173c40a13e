# lna_tank: band 0's gain peak spread 12.9 % over the crossing grid, past 6 % at four points

Seen: over the 16 crossings and both netlists (`make crossings`, doc/crossings.md at 5612a69)
band 0's gain peak spanned -5.14 to +7.74 % (12.88 %): 6.23 % at x_ss_low_hv_cold on the
extraction, 6.53-7.74 % at four points on the silicon estimate. Centred on the span's midpoint
the first drawn design would still read 6.4 % at both ends, and S11 -8.32 dB at
x_ff_high_lv_hot (scratch re-centring with Cmos 43 fingers, Csw 22.55 um).

Cause, measured: the span walked from its top point (ss, low passives, 1.98 V, -40 C, silicon)
to its bottom point (ff, high passives, 1.62 V, 105 C, extraction) one factor at a time, and
back the other way (the same steps within 0.05):

| step | first drawn design | this design |
|---|---|---|
| silicon estimate to extraction (the MIMs' metal4 over metal3) | 1.52 | 1.39 |
| cap corner low to high | 7.25 | 6.76 |
| resistor corner low to high | 2.98 | 1.79 |
| -40 to 105 C (at high passives) | 0.60 | 0.46 |
| 1.98 to 1.62 V | 0.35 | 0.25 |
| ss to ff (with each process's trim code) | 0.18 | 0.14 |
| span | 12.88 | 10.79 |

- Cap corner: at tt, Csw alone (Cin and Cc held at their nominal model) moves band 0 by 6.36
  points (6.40 now), Cin and Cc by 0.2 (0.13), the MIMs to vss under 0.15. Csw is 0.53 of C0,
  which the tuning ratio and Coff set; the kit's MOS corners move neither Cmos nor the junctions
  much (notes/lna_tank-peak-shares.md), so the MOS step is small.
- Resistor corner: at tt, typical caps, res low/high read +1.42/-1.34 % (2.76). Holding Rq at its
  nominal sheet changes nothing (+1.41/-1.33); Rf nominal gives +0.57/-0.81, the bias resistors
  (XRS, XRX1-6) nominal +0.55/-0.73: Rf and the bias currents each make about half the pull, both
  through the loop (now 1.62 in all: Rf 0.76 of it, the bias resistors 0.92, Rq none). Rq
  cancels: the loop moves the gain peak above the tank by about T' sin(phi) / (2 Q_L), T' the
  loop gain with the 50 ohm source, phi its lag (the loop bench reads the loop's phase 47-71
  degrees behind at the centre), and T' and Q_L both scale with Rq. A low Rf' and a high gm1
  raise T'.
- Temperature: at ss, low passives, 1.98 V the peak falls 2.47 % from -40 to 105 C (1.90 with
  every res_high_po's temperature coefficient set to zero); at high passives 0.62 (0.17); now
  1.57 (1.29) and 0.47 (0.16). gm1 falls from 64.9 to 52.7 mS (-19 %) at low passives and from
  48.7 to 46.5 mS (-4.5 %) at high: the constant-gm bias does not hold gm1 at low resistors, and
  the loop turns that into peak.
- Supply: at low passives, cold, gm1 reads 61.5 mS at 1.62 V and 64.9 mS at 1.98 V, M1's current
  +13 %: the same path.
- Junctions and overlaps on tank: 134 fF of extracted capacitance besides the devices (44 fF of
  it Csw's plate overlap, 40 fF to d1 under M2, 31 fF to vss). Moving the 40 fF to d1 onto vss
  moved neither the span nor the centre (10.97 % both ways, scratch): it is fixed capacitance,
  whose corner motion is nil in this kit.

Fix: Cc, Rf and the centre (8519da2, 67bcb94):
- Cc one 28 um unit (1.6 pF, was 7.3 pF): its -54 ohm in series with Rf' + Rs advances T' by
  about 8 degrees, more where Rf' and the MIMs are low, which is where the peak sits high. Swept
  on the grid (scratch, each point re-centred): Cc 4x30 um 12.68 %, 1x30 10.97 %, 1x28 10.6 %,
  1x25 9.91 %, 1x20 7.72 %; the smaller units fail S11 at low passives, cold (1x25 -7.58 dB,
  1x20 -6.15 dB at x_ss_low_hv_cold on the silicon estimate), where Re Zin is lowest (27 ohm)
  and the lead adds a capacitive part.
- Rf 294 ohm (L 3.9 um, was 255): raises Re Zin at low passives and lowers S11 there, at the cost
  of the high-passive end; chosen where the two ends' worst S11 are level (3.95 um: -9.10 and
  -9.02 dB, scratch). Rs/Rf' falls, NF improves 0.13-0.20 dB at every point.
- Msw kept at 64 fingers. A smaller switch has less Coff, so the tuning ratio needs less Csw:
  54 fingers read 10.60 % and -9.07 dB on the grid (8519da2), 44 and 32 fingers 0.1-0.3 points
  less again (scratch), but the switched branch's Q falls to 27 (54 fingers, blk_tank at tt),
  under the plan's 30, for about 0.1 point and 0.1 dB against 64 fingers re-centred: not taken.
- Csw 22.2 um, Cmos 40 fingers of 1.98 um: both bands centred on their spans over both netlists.

Result (make crossings, doc/crossings.md): band 0 -5.38 to +5.41 % over both netlists (10.79 %,
midpoint +0.01 %), band 1 -2.70 to +2.64 % (5.34 %, was 7.26 %); worst S11 -9.03 dB
(x_ss_low_hv_cold, band 0, silicon estimate) and -9.13 dB (x_ff_high_lv_hot, extraction); least
gain 13.94 dB (was 13.54); NF at x_ff_high_lv_hot 5.36 dB (was 5.53); K at least 4.7 (was 12.7;
its minimum is at 0.22 GHz, the supply's resonance); loop_pm at least 112 degrees; fb_floor 1.54
and fb_headroom 0.14 V at their worst points; IIP3 band 1 -1.53 dBm at x_ff_high_hv_cold and
+5.28 dBm at ff_cold (-1.24 and +5.16 before). S11 over 30 samples at ss_hot: -8.31 dB (was -8.38); on seed 7
-7.66 dB (was -7.85, a miss before too).

Not reached (three attempts each, best figure):
- Temperature span of 1 % or less from the loop: at low passives still 0.73-1.86 % (band 0).
  Attempts: Cc 1x30 um (2.81 to 1.95 %), Cc 1x25 and 1x20 um (smaller still; S11 fails as
  above), Rf 3.6-4.0 um with Cc 1x28-1x30 (no change to the span). Best: 1.84 % (8519da2). The
  rest is gm1's 19 % fall at low resistors (lna_bias, lna_input), which no part of the tank
  reaches.
- Supply span of 0.5 % or less: at low passives 0.34-0.76 % (band 0). Same attempts, same cause
  (gm1 +5.5 % from 1.62 to 1.98 V at low passives, cold). Best: 0.75 %.
- Junctions and overlaps at most 0.05 of C0: 90 fF of wires and overlaps (0.05 of C0) plus
  M2's drain, Mfb's and Mo's gates and the loop's share (0.14 pF, 0.07); counting Csw's plate
  overlap 0.07. Attempts: none that moved the span (the 40 fF to d1 moved to vss, scratch; a
  smaller Msw; a one-unit Cc): in this kit that capacitance does not move with the corners.

What would reach further (scratch, outside the tank's files): S11 at the grid's two ends is
what stops a smaller Cc, and Re Zin there spans 27 to about 80 ohm over the resistor corner while
the trim moves Rf' by about 1 % a step (1/gm_fb is 13 % of it), its codes at 00 and 11 at the two
ends. With Rf' set per process corner as a trim of that reach would (Rf 5.4 um at low passives,
3.3 um at high, about +19/-14 % of Rf'), Cc one 22 um unit, Csw 22.05 um, Cmos 38 fingers: band 0
spans 9.10 % (-4.58 to +4.52 %), band 1 3.22 %, worst S11 -9.00 dB (x_ss_low_hv_cold, silicon)
and -11.83 dB at the high-passive end. A stronger trim on Re Zin is lna_feedback's and lna_ctrl's.

Run: the grid, `make crossings CROSSINGS_JOBS=2` (doc/crossings.md); one point,
`signoff sim signoff/crossings.toml ac --corner x_ss_low_hv_cold --samples 0 --at band=0,1`. The
splits were scratch decks built from that run's deck, the kit's parameter files swapped per
factor, single resistors or MIMs replaced by copies of the kit's subcircuits at fixed parameters
(not kept).

After the merge with the noise and power redesign (the bias's reference pair on 14 times the
gate area at a third of the current, M1 64 fingers, the lvt cascode) and the trim table renewed
on it, the grid (`make crossings`, doc/crossings.md) reads band 0's temperature span at most
0.80 % on the extraction and 0.82 % on the silicon estimate (x_ss_low_hv_cold to _hot) and its
supply span at most 0.46 / 0.48 % (x_ss_low_lv_cold to _hv_cold): both budget lines are met
there, the gm1 drift at low resistors being the bias's, which that redesign changed. Band 0 spans
-5.16 to +5.11 % over both netlists (10.28 %, midpoint -0.03 %); band 1 -2.53 to +2.45 %. The
junctions-and-overlaps line stays missed (about 0.12 of C0 with the devices' gates and drains),
with no effect found on the span in this kit.
