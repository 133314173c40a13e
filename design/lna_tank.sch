v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_tank: the switched bank (Csw to sd, band switch Msw from sd to vss, Rsd holding sd at the rail), the Q-setting Rq, and the core's supply decoupling. band 0: sw = vdd, Csw in; band 1: sw = 0, Csw in series with Coff. The tank's fixed capacitance is lna_cmos.
vdd_tank is the core's rail behind Rdec, on the decoupling: the coil, Rq and Rsd return to it (and lna_core puts the feedback follower on it), so the tank's resonant current closes through Cdec and Mdec on chip, whatever the supply at the pins; Rdec, outside that loop, damps the package's resonance.} -900 -460 0 0 0.25 0.25 {}
T {The tank's capacitance at tt (the whole amplifier on the extracted core, from the shift of the tank's own resonance under 20 fF added on tank):
band 0, C0 = 1.89 pF: Csw 0.55 (1.00 pF and 44 fF of plate overlap), Cmos 0.32 (0.61 pF), wires and overlaps on tank 0.05 (90 fF: 40 fF to M1's drain under M2, 31 fF to vss,
7.5 fF to sfb, 6.2 fF to vcas, 4.7 fF to vdd; 15 fF more of the top level's coil and follower ports), M2's drain, Mfb's and Mo's gates and the loop 0.07 (0.14 pF).
band 1, C1 = 1.04 pF: Cmos 0.58, the switched branch (Csw in series with Coff) 0.19, the rest as in band 0.
The band-0 gain peak's span over the crossing grid and both netlists (doc/crossings.md), split by walking from its top point (ss, low passives, 1.98 V, -40 C, silicon)
to its bottom point (ff, high passives, 1.62 V, 105 C, extraction) one factor at a time (notes/lna_tank-peak-spread.md), this design against the first drawn one:
MIM corner 6.76 (7.25): Csw's own, 6.4 of it at tt, which the tuning ratio fixes; resistor corner 1.79 (2.98): Rf and the bias resistors through the loop gain, Rq none;
netlist gap (the MIMs' plate overlap) 1.39 (1.52); temperature 0.46 (0.60), but 1.6 (2.5) at low passives, where gm1 falls 19 % from -40 to 105 C; supply 0.25 (0.35);
MOS corner, with the junctions on tank, 0.14 (0.18). Span 10.79 (12.88) %, predicted at the ends +-5.4 % about a midpoint at +0.01 %.
The loop pulls the gain peak above the tank by T' sin(phi) / (2 Q_L), T' the loop gain with the source, phi its lag: Rq cancels out of it, and the lead of Cc against Rf' + Rs
cuts phi where T' is largest.
Re-centring (tt, gain peak): one Cmos finger more moves band 0 by -0.43 % and band 1 by -0.77 %; Csw 0.05 um larger (one grid step) moves band 0 by -0.12 % and band 1 by -0.01 %.
So move band 1 with Cmos first, then band 0 with Csw: n = -d1/0.77, then w = (d0 + 0.43 n) / -2.47 um, d0 and d1 the shifts of the peaks wanted, in % (minus the midpoints of the grid's spans). Csw is drawn, so its change needs make layout extract.} -900 -1300 0 0 0.2 0.2 {}
C {iopin.sym} -900 -240 0 0 {name=p1 lab=tank}
C {ipin.sym} -900 -200 0 0 {name=p2 lab=sw}
C {iopin.sym} -900 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -120 0 0 {name=p5 lab=vdd_tank}
C {iopin.sym} -900 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Csw W=22.1 L=22.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sd}
T {Csw: one 22.1 um unit, 0.99 pF (the extraction adds 44 fF of metal4 over its plate, which the silicon estimate removes), 0.53 of C0: the tuning ratio with Coff sets that share, and its MIM corner (+-11 % area, edge +-0.9 % at this size) alone moves band 0 by 6.4 points of the grid's span; one unit, the largest, for the least edge term; sized with Cmos to centre band 0 on the grid's span over both netlists and both supplies (the bond wires and a stiff supply at the pins); top plate on tank} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Msw W=320 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l3 lab=sd}
C {lab_pin.sym} 880 0 0 0 {name=l4 lab=sw}
C {lab_pin.sym} 920 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l6 lab=vss}
T {Msw: 64 fingers of 5 um: switched branch Q = 1/(w Csw Ron) 31 at 1.85 GHz, tt (blk_tank: 20 at ss_hot, 51 at ff_cold), at the plan's floor of 30; Coff about 0.15 pF in band 1. 54 fingers took 0.1-0.15 points off the grid's span (less Coff, so less Csw for the tuning ratio) at a branch Q of 27: not taken} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=Rsd W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=vdd_tank}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=sd}
C {lab_pin.sym} 1780 0 0 0 {name=l9 lab=vss}
T {Rsd: 90 kohm: holds sd at the rail in band 1 so the switch's drain junction stays reversed; far above 1/(w Coff)} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=Rq W=5.73 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l10 lab=tank}
C {lab_pin.sym} 2700 30 0 0 {name=l11 lab=vdd_tank}
C {lab_pin.sym} 2680 0 0 0 {name=l12 lab=vss}
T {Rq: about 385 ohm at tt, no DC: sets ZL near 200 ohm and the loaded Q near 3.5-4 in both bands; tracks the bias resistor over its corner. It also takes the loss that Rdec put in the tank's loop before vdd_tank (shorter than the 7.2 um that it was then), so that the loop gain, and with it S11 at the low-resistor corners, stays where the trim was set} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 260 0 0 {name=Rdec W=12 L=1 model=res_generic_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=vdd_tank}
T {Rdec: 4 x 4 ohm of poly = 1.0 ohm from the pin vdd to the rail vdd_tank: in series with the decoupling as the package sees it, so the bond-wire resonance (2 nH with 0.19 nF, 0.25 GHz, 3.2 ohm) keeps its Q near 2.6, and outside the tank's loop; it carries the core's DC (M1 and the feedback follower, about 10 mA at tt: 10 mV)} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=Mdec W=950 L=5 nf=38 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 260 0 0 {name=l16 lab=vdd_tank}
C {lab_pin.sym} 920 290 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l18 lab=vss}
T {Mdec: supply decoupling, inverted nfet gates: 4 rows of 38 fingers of 25 x 5 um = 0.15 nF; with Cdec about 100 times the tank's capacitance, so the tank's current closes on chip; wide fingers keep the drawn device count low (a simulated device each)} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=Cdec W=30 L=30 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l19 lab=vdd_tank}
C {lab_pin.sym} 1800 290 0 0 {name=l20 lab=vss}
T {Cdec: 22 units, 40 pF, drawn over Mdec} 1860 240 0 0 0.2 0.2 {}
