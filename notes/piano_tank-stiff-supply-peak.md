# piano_tank: band 0's peak 6.20 % from its centre on a stiff supply

Seen: on a stiff supply at the IP's own vdd and vss pins (the fixture's leads at 0 H and 0 ohm:
the specification's "1.8 V supply", which names no package), band 0's gain peak read -6.20 % at
ss_hot against the 6 % limit, and -5.98 % at ss_cold, -5.91 % at x_ff_high_lv_hot; the same
points read -5.34, -5.19 and -5.06 % on the bench's bond wires (1 nH and 0.1 ohm a lead), on which
every bench had run (`make crossings` at 4ffcd1e, both supplies: the rows gain_stiff to
s11_silicon_stiff).

Cause: the coil returned to vdd and the tank's capacitors (Csw through its switch, Cmos, the
junctions) to vss, so the tank's resonant current closed through whatever lay between vdd and
vss: on the bond wires the core's decoupling behind Rdec (1 ohm and 0.19 nF, about 1.0 - j0.42
ohm at 1.85 GHz, in series with the coil's 50 ohm), on a stiff supply the source itself. The
decoupling's reactance lifted band 0 by about 0.4 % and Rdec's loss tilted the gain curve up by
about 0.3 %: 0.85 points at every corner between the two supplies. The tank had been centred on
the bond wires alone.

Fix (attempt 1, taken): the core's rail vdd_tank. Rdec moves between the pin vdd and the rail;
Mdec and Cdec sit on the rail; the coil, Rq, Rsd and the feedback follower return to it (a core
port beside the tank port, the drawn core's top-edge bus). The tank's loop closes through Cdec and
Mdec on chip whatever the supply outside, and Rdec, outside that loop, still damps the package's
resonance (supply_q). Between the two supplies band 0 now moves 0.06-0.10 points. Without Rdec's
loss in the loop the loop gain rose (gain +0.3 to +0.5 dB) and S11 at the low-resistor corners
fell: Rq 7.2 to 5.5 um (480 to 385 ohm) takes that loss up again, and Csw 22.2 to 22.1 um centres
band 0 on its span over both netlists and both supplies.

Scratch runs before the drawing (`signoff sim signoff/piano_tank.toml ac silicon --at band=0,1
--at lbond=0,1e-9 --at rbond=0 --samples 0` at the twelve corners, on the extraction with the
rail's nets and the two sizes edited in a scratch copy), band 0, stiff / bond wires:

| variant | peak at ss_hot (%) | silicon peak at ff_cold (%) | silicon S11 at ff_cold (dB) |
|---|---|---|---|
| as it was | -6.20 / -5.33 | 4.35 / 5.24 | -8.98 / -9.28 |
| rail, Rq 7.2 um, Csw 22.2 um | -5.69 / -5.61 | 4.86 / 4.91 | -8.96 / -8.74 |
| rail, Rq 7.2 um, Csw 22.05 um | -5.34 / -5.26 | 5.23 / 5.28 | -8.78 / -8.57 |
| rail, Rq 6.6 um, Csw 22.05 um | -5.33 / -5.25 | 5.26 / 5.31 | -8.96 / -8.75 |
| rail, Rq 6.0 um, Csw 22.1 um | -5.43 / -5.35 | 5.17 / 5.23 | -9.22 / -9.01 |
| rail, Rq 5.5 um, Csw 22.1 um | -5.41 / -5.33 | 5.20 / 5.26 | -9.40 / -9.19 |

Re-centring alone, with no rail, would have left the 0.85 points between the supplies. With the
rail, leads between the two supplies move band 0 less than the stiff supply does: at ss_hot
-5.32, -5.19, -5.17 and -5.27 % with 0.02, 0.05, 0.1 and 0.25 nH a lead (and 0.1 ohm), against
-5.41 % stiff and -5.33 % on the bond wires; on the silicon estimate at ff_cold +5.38, +5.53,
+5.42 and +5.30 % (`signoff sim signoff/piano_tank.toml ac silicon --corner ss_hot,ss_cold,ff_cold
--at band=0 --at lbond=... --samples 0`).

Run: `make layout extract` and `signoff run signoff/lna_core.toml` (SIGNOFF PASS: DRC clean, LVS
29 devices and 15 ports, core_gain 16.89 dB at least, ff_cold band 0; the planted Mrep fault
caught); `make trim TRIM_CONFIG=signoff/crossings.toml` (the same codes); `make crossings`
(doc/crossings.md, both supplies): band 0 -5.41 % (ss_hot, stiff) to +5.25 % (ff_cold, silicon
estimate, bond wires) about -0.08 %, S11 -9.36 dB (ss_hot, stiff) and -9.20 dB on the silicon
estimate (ff_cold, bond wires), gain 14.40 dB, NF 5.00 dB, K 5.96 at worst; the grid's follower,
loop and iip3 benches on both supplies: IIP3 -8.38 / -8.26 dBm, fb_floor 1.535, fb_headroom
0.174 V, loop_pm 120.4 degrees at worst; every other row's bench on the stiff supply at the
twelve corners (`signoff sim signoff/piano_tank.toml iip3 power startup pd pd_wake follower loop
model --at lbond=0 --at rbond=0 --samples 0`): each row met. The first stiff run of pd read
-72 to +114 uA of leakage: ngspice takes a 0 ohm lead as 1e-12 ohm, whose conductance drowns a
transient's supply current in rounding; the fixture now takes at least 1 uohm a lead (0.01 to
0.08 uA).
