v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_feedback: follower Mfb from the tank, Rf + Cc back to g1; on Mfb's source a reference diode of two units at i_fb = 112 uA, a base sink per band and binary trim sinks 1x and 2x, each a unit mirror behind an enable switch. Zin = Rf'/(1+T), Rf' = Rf + 1/gm_fb. Mfb carries the input's whole signal current, so its bias is set by that current's peak (architecture: Trim), not by the trim.} -900 -660 0 0 0.25 0.25 {}
C {iopin.sym} -900 -240 0 0 {name=p1 lab=tank}
C {iopin.sym} -900 -200 0 0 {name=p2 lab=g1}
C {ipin.sym} -900 -160 0 0 {name=p3 lab=i_fb}
C {ipin.sym} -900 -120 0 0 {name=p4 lab=en_b0}
C {ipin.sym} -900 -80 0 0 {name=p5 lab=en_b1}
C {ipin.sym} -900 -40 0 0 {name=p6 lab=en_t0}
C {ipin.sym} -900 0 0 0 {name=p7 lab=en_t1}
C {iopin.sym} -900 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mfb W=80 L=0.15 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sfb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Mfb: 32 fingers of 2.5 um: Vgs low enough at 4.4 mA (ss, low R and C, 1.62 V, 105 C) that every sink keeps 0.17 V over Vdsat; 1/gm_fb 41-44 ohm at 2.1-2.4 mA (tt), 13 % of Rf', so the trim moves Rf' by 1 % (architecture: Trim)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rf W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=sfb}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=rfc}
C {lab_pin.sym} 880 0 0 0 {name=l7 lab=vss}
T {Rf: 294 ohm (235 body, 59 head), Rf' about 335 ohm: with Cc's lead, the value that puts the worst S11 of the grid's two ends (low passives, cold, where Re Zin is lowest; high passives, hot, where it is highest) level on both netlists; Rs/Rf' = 0.15 of F-1 (notes/lna_tank-peak-spread.md)} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cc W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l8 lab=g1}
C {lab_pin.sym} 1800 30 0 0 {name=l9 lab=rfc}
T {Cc: one 28 um unit, 1.6 pF: DC block between sfb (0.8 V) and g1 (0.95 V), and the loop's lead: -54 ohm (1.85 GHz) in series with Rf' + Rs advances T by about 8 degrees against the lag that pulls the gain peak up, and advances it more where Rf' and the MIMs are low, which is where the peak sits high; a smaller unit narrows the grid's spread further but costs S11 at low passives, cold (notes/lna_tank-peak-spread.md); top plate on g1} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mref W=3 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l10 lab=i_fb}
C {lab_pin.sym} 2680 0 0 0 {name=l11 lab=i_fb}
C {lab_pin.sym} 2720 30 0 1 {name=l12 lab=nref}
C {lab_pin.sym} 2720 0 0 1 {name=l13 lab=vss}
T {Mref: reference diode, two sink units 1.5/0.25 at i_fb = 112 uA (56 uA a unit, each sink unit's current): Vdsat 0.20 V at tt, 0.33 V at 4.4 mA and 105 C; small units keep the sinks' capacitance on Mfb's source, which lags the loop, low. Two units, drawn at the centre of the sink row, halve the reference's area spread (architecture: Mismatch); its threshold moved S11 half as much a sigma as Mrep's (0.02 dB), so a third and fourth unit would buy under 0.005 dB for 0.11 mA more against the 26 mW power line} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Msref W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=nref}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l17 lab=vss}
T {Msref: always-on copy of the enable, one 6/0.15 finger per reference unit: the reference sees each sink unit's source drop} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=Cg W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l18 lab=i_fb}
C {lab_pin.sym} 900 290 0 0 {name=l19 lab=vss}
T {Cg: 3.6 pF on the sink gates: with 1/gm_ref 1.45 kohm (two reference units) a 30 MHz pole keeps the reference's noise, mirrored up to 23 times, off the bands} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=Mb0 W=60 L=0.25 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l20 lab=sfb}
C {lab_pin.sym} 1780 260 0 0 {name=l21 lab=i_fb}
C {lab_pin.sym} 1820 290 0 1 {name=l22 lab=nb0}
C {lab_pin.sym} 1820 260 0 1 {name=l23 lab=vss}
T {Mb0: band-0 base sink, 40 units, 2.0 mA: at the least-current corners (ss, high R, -40 C; ff, high R, -40 C) code 00 still carries 1.5 times Mfb's peak signal current at -19.6 dBm} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 260 0 0 {name=Msb0 W=240 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l24 lab=nb0}
C {lab_pin.sym} 2680 260 0 0 {name=l25 lab=en_b0}
C {lab_pin.sym} 2720 290 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2720 260 0 1 {name=l27 lab=vss}
T {Msb0: enable, one 6/0.15 finger per sink unit: 8 mV at tt, 20 mV at 4.4 mA and 105 C, the same in Msref} 2760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mb1 W=75 L=0.25 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l28 lab=sfb}
C {lab_pin.sym} -20 520 0 0 {name=l29 lab=i_fb}
C {lab_pin.sym} 20 550 0 1 {name=l30 lab=nb1}
C {lab_pin.sym} 20 520 0 1 {name=l31 lab=vss}
T {Mb1: band-1 base sink, 50 units, 2.5 mA: band 1's peak signal current is a fifth above band 0's, so at ff, high R, -40 C its code still carries 1.5 times it at -19.6 dBm (1.39 with 40 units; 1.49 with 48 once the cascode moved to nfet_01v8 and the bias, follower and MOS capacitor were drawn, notes/lna_feedback-band1-floor-drawn.md); 25 a side of the reference: 12 pairs and a single} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=Msb1 W=240 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l32 lab=nb1}
C {lab_pin.sym} 880 520 0 0 {name=l33 lab=en_b1}
C {lab_pin.sym} 920 550 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l35 lab=vss}
T {Msb1: enable, one finger per sink finger} 960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=Mt0 W=3 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l36 lab=sfb}
C {lab_pin.sym} 1780 520 0 0 {name=l37 lab=i_fb}
C {lab_pin.sym} 1820 550 0 1 {name=l38 lab=nt0}
C {lab_pin.sym} 1820 520 0 1 {name=l39 lab=vss}
T {Mt0: trim 1x, 2 units, 0.1 mA: gm_fb +2.5 %, Rf' -0.3 % a step; a larger step would lower the floor at code 00 or the headroom at code 11} 1860 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 520 0 0 {name=Mst0 W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 490 0 1 {name=l40 lab=nt0}
C {lab_pin.sym} 2680 520 0 0 {name=l41 lab=en_t0}
C {lab_pin.sym} 2720 550 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2720 520 0 1 {name=l43 lab=vss}
T {Mst0: enable, one finger per sink finger} 2760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mt1a W=3 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l44 lab=sfb}
C {lab_pin.sym} -20 780 0 0 {name=l45 lab=i_fb}
C {lab_pin.sym} 20 810 0 1 {name=l46 lab=nt1a}
C {lab_pin.sym} 20 780 0 1 {name=l47 lab=vss}
T {Mt1a: trim 2x, first unit pair (own instance, own mismatch draw)} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=Mst1a W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l48 lab=nt1a}
C {lab_pin.sym} 880 780 0 0 {name=l49 lab=en_t1}
C {lab_pin.sym} 920 810 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l51 lab=vss}
T {Mst1a: enable, one finger per sink finger} 960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=Mt1b W=3 L=0.25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l52 lab=sfb}
C {lab_pin.sym} 1780 780 0 0 {name=l53 lab=i_fb}
C {lab_pin.sym} 1820 810 0 1 {name=l54 lab=nt1b}
C {lab_pin.sym} 1820 780 0 1 {name=l55 lab=vss}
T {Mt1b: trim 2x, second unit pair} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 780 0 0 {name=Mst1b W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 750 0 1 {name=l56 lab=nt1b}
C {lab_pin.sym} 2680 780 0 0 {name=l57 lab=en_t1}
C {lab_pin.sym} 2720 810 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2720 780 0 1 {name=l59 lab=vss}
T {Mst1b: enable, one finger per sink finger} 2760 760 0 0 0.2 0.2 {}
