v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cmos: the tank's fixed capacitance Cmos with Rcg and Rpo, its channel and gate loss at each corner's own value. A schematic beside the drawn core: an ideal element can't be drawn.} -900 -380 0 0 0.25 0.25 {}
C {iopin.sym} -900 -240 0 0 {name=p1 lab=tank}
C {iopin.sym} -900 -200 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Cmos W=79.2 L=1 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Cmos: inverted nfet gate, 40 fingers of 1.98 x 1 um, 0.61 pF, 0.32 of C0 and 0.58 of C1: the tank's fixed capacitance, which with Csw centres both bands on the grid's spans over both netlists; one finger moves band 0 by -0.43 % and band 1 by -0.77 % (lna_tank's text has the recipe); the kit's MOS corners do not move it; L 1 um keeps the channel's RC small} 60 -20 0 0 0.2 0.2 {}
C {res.sym} 900 0 0 0 {name=Rcg value="'572 * (1 / 79.2) / vdd * (sw_tox_lv_corner / 4.148e-9) / sw_u0_sky130_fd_pr__nfet_01v8' tc1=4.42e-3 tc2=2.41e-6" m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=tank}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=cgp}
T {Rcg: the channel's loss that the quasi-static model hides: R_ch/12 (a line grounded at both ends), R_ch = 572 ohm V x L/W / Vgs in tt at 27 C, scaled by the corner's tox and u0 in the kit; tc1, tc2 fit (T/300 K)^1.33 from -40 to 105 C} 960 -20 0 0 0.2 0.2 {}
C {res.sym} 1800 0 0 0 {name=Rpo value=0.792 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=cgp}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=cg}
T {Rpo: the gate poly: 48 ohm/sq x 1.98 um / (3 x 1 um) / 40 fingers, contacted at one end} 1860 -20 0 0 0.2 0.2 {}
C {capa.sym} 2700 0 0 0 {name=Cw_cg m=1 value=2f}
C {lab_pin.sym} 2700 -30 0 0 {name=l9 lab=cg}
C {lab_pin.sym} 2700 30 0 0 {name=l10 lab=vss}
T {Cw_cg: wire load, Rcg to the gate strap, 20 um} 2760 -20 0 0 0.2 0.2 {}
