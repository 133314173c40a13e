# lna_tank: band 0's gain peak spread 12.9 % over the crossing grid, past 6 % at four points

Seen: over the 16 crossings and both netlists (`make crossings`, doc/crossings.md at 5612a69)
band 0's gain peak spanned -5.14 to +7.74 % (12.88 %): 6.23 % at x_ss_low_hv_cold on the
extraction, 6.53-7.74 % at four points on the silicon estimate. Centred on the span's midpoint
the first drawn design would still read 6.44 % at both ends, and S11 -8.32 dB at
x_ff_high_lv_hot (scratch re-centring with Cmos 43 fingers, Csw 22.55 um).

Cause, measured: the span walked from its top point (ss, low passives, 1.98 V, -40 C, silicon)
to its bottom point (ff, high passives, 1.62 V, 105 C, extraction) one factor at a time, and
back the other way (the same steps within 0.05):

| step | first drawn design | this design |
|---|---|---|
| silicon estimate to extraction (the MIMs' metal4 over metal3) | 1.52 | 1.36 |
| cap corner low to high | 7.25 | 6.61 |
| resistor corner low to high | 2.98 | 1.77 |
| -40 to 105 C (at high passives) | 0.60 | 0.47 |
| 1.98 to 1.62 V | 0.35 | 0.25 |
| ss to ff (with each process's trim code) | 0.18 | 0.14 |
| span | 12.88 | 10.60 |

- Cap corner: at tt, Csw alone (Cin and Cc held at their nominal model) moves band 0 by 6.36
  points (6.24 now), Cin and Cc by 0.2 (0.12), the MIMs to vss under 0.15. Csw is 0.51 of C0,
  which the tuning ratio and Coff set; the kit's MOS corners move neither Cmos nor the junctions
  much (notes/lna_tank-peak-shares.md), so the MOS step is small.
- Resistor corner: at tt, typical caps, res low/high read +1.42/-1.34 % (2.76). Holding Rq at its
  nominal sheet changes nothing (+1.41/-1.33); Rf nominal gives +0.57/-0.81, the bias resistors
  (XRS, XRX1-6) nominal +0.55/-0.73: Rf and the bias currents each make about half the pull, both
  through the loop. Rq cancels: the loop moves the gain peak above the tank by about
  T' sin(phi) / (2 Q_L), T' the loop gain with the 50 ohm source, phi its lag (the loop bench reads
  the loop's phase 47-71 degrees behind at the centre), and T' and Q_L both scale with Rq. A low
  Rf' and a high gm1 raise T'.
- Temperature: at ss, low passives, 1.98 V the peak falls 2.47 % from -40 to 105 C (1.90 with
  every res_high_po's temperature coefficient set to zero); at high passives 0.62 (0.17). gm1
  falls from 64.9 to 52.7 mS (-19 %) at low passives and from 48.7 to 46.5 mS (-4.5 %) at high:
  the constant-gm bias does not hold gm1 at low resistors, and the loop turns that into peak.
- Supply: at low passives, cold, gm1 reads 61.5 mS at 1.62 V and 64.9 mS at 1.98 V, M1's current
  +13 %: the same path.
- Junctions and overlaps on tank: 134 fF of extracted capacitance besides the devices (43 fF of
  it Csw's plate overlap, 40 fF to d1 under M2, 31 fF to vss). Moving the 40 fF to d1 onto vss
  moved neither the span nor the centre (10.97 % both ways, scratch): it is fixed capacitance,
  whose corner motion is nil in this kit.

Fix: Cc, Rf, Msw and the centre (this design, 8519da2 and after):
- Cc one 28 um unit (1.6 pF, was 7.3 pF): its -54 ohm in series with Rf' + Rs advances T' by
  about 8 degrees, more where Rf' and the MIMs are low, which is where the peak sits high. Swept
  on the grid (scratch, each point re-centred): Cc 4x30 um 12.68 %, 1x30 10.97 %, 1x28 10.6 %,
  1x25 9.91 %, 1x20 7.72 %; the smaller units fail S11 at low passives, cold (1x25 -7.58 dB,
  1x20 -6.15 dB at x_ss_low_hv_cold on the silicon estimate), where Re Zin is lowest (27 ohm)
  and the lead adds a capacitive part.
- Rf 300 ohm (L 4.0 um, was 255): raises Re Zin at low passives and lowers S11 there, at the cost
  of the high-passive end; chosen where the two ends' worst S11 are level. Rs/Rf' falls, NF
  improves 0.15-0.22 dB at every point.
- Msw 54 fingers (was 64): Coff, and with it the Csw that the tuning ratio needs, falls; branch Q
  30. It took 0.26 points off the span and 0.2 dB off the worst S11 (scratch, 44 fingers);
  32 fingers took 0.4 points but the branch Q would be 20.
- Csw 21.9 um, Cmos 41 fingers: both bands centred on their spans over both netlists.

Result on the extraction (make crossings, doc/crossings.md): band 0 -5.28 to +5.32 % (10.60 %,
midpoint +0.02 %), band 1 -2.51 to +2.63 % (5.14 %, was 7.26 %); worst S11 -9.07 dB
(x_ff_high_lv_hot, band 0), least gain 13.96 dB (was 13.54), NF at x_ff_high_lv_hot 5.35 dB
(was 5.53), K at least 4.8 (was 12.7; its minimum is at 0.23 GHz, the supply's resonance),
loop_pm at least 113 degrees.

Not reached (three attempts each, best figure):
- Temperature span of 1 % or less from the loop: at low passives still 0.75-1.84 % (band 0).
  Attempts: Cc 1x30 um (2.81 to 1.95 %), Cc 1x25 and 1x20 um (smaller still, S11 fails as above),
  Rf 3.6-4.0 um with Cc 1x28-1x30 (no change to the span). Best: 1.84 % with this design. The
  rest is gm1's 19 % fall at low resistors (lna_bias, lna_input), which no part of the tank
  reaches.
- Supply span of 0.5 % or less: at low passives 0.34-0.75 % (band 0). Same attempts, same cause
  (gm1 +5.5 % from 1.62 to 1.98 V at low passives, cold). Best: 0.75 %.
- Junctions and overlaps at most 0.05 of C0: 91 fF of wires and overlaps (0.05 of C0) plus
  M2's drain, Mfb's and Mo's gates and the loop's share (0.15 pF, 0.08); counting Csw's plate
  overlap 0.07. Attempts: none that moved the span (the 40 fF to d1 moved to vss, scratch; a
  smaller Msw; a one-unit Cc): in this kit that capacitance does not move with the corners.

Run: the grid, `make crossings CROSSINGS_JOBS=2` (doc/crossings.md); one point,
`signoff sim signoff/crossings.toml ac --corner x_ss_low_hv_cold --samples 0 --at band=0,1`. The
splits were scratch decks built from that run's deck, the kit's parameter files swapped per
factor, single resistors or MIMs replaced by copies of the kit's subcircuits at fixed parameters
(not kept).
