v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_tank: the switched bank (Csw to sd, band switch Msw from sd to vss, Rsd holding sd at vdd), the Q-setting Rq, and the core's supply decoupling. band 0: sw = vdd, Csw in; band 1: sw = 0, Csw in series with Coff. The tank's fixed capacitance is lna_cmos.} -900 -460 0 0 0.25 0.25 {}
C {iopin.sym} -900 -240 0 0 {name=p1 lab=tank}
C {ipin.sym} -900 -200 0 0 {name=p2 lab=sw}
C {iopin.sym} -900 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Csw W=21.9 L=21.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sd}
T {Csw: one 22.15 um unit (MIM spread about +12.5/-11.8 % at this size), 0.99 pF, about half of the band-0 capacitance; with Cmos it centres both bands' gain peaks over the corners on the extracted core; top plate on tank} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Msw W=270 L=0.15 nf=54 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l3 lab=sd}
C {lab_pin.sym} 880 0 0 0 {name=l4 lab=sw}
C {lab_pin.sym} 920 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l6 lab=vss}
T {Msw: 64 fingers of 5 um: Ron 2.4 ohm, switched branch Q = 1/(w Csw Ron) about 35 at 1.85 GHz; Coff 0.15 pF in band 1} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=Rsd W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=sd}
C {lab_pin.sym} 1780 0 0 0 {name=l9 lab=vss}
T {Rsd: 90 kohm: holds sd at vdd in band 1 so the switch's drain junction stays reversed; far above 1/(w Coff)} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=Rq W=5.73 L=7.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l10 lab=tank}
C {lab_pin.sym} 2700 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l12 lab=vss}
T {Rq: about 480 ohm, no DC: sets ZL near 200 ohm and the loaded Q near 3.5-4 in both bands; tracks the bias resistor over its corner} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 260 0 0 {name=Rdec W=12 L=1 model=res_generic_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=vdc}
T {Rdec: 4 x 4 ohm of poly = 1.0 ohm in series with the decoupling: the bond-wire resonance (2 nH with 0.19 nF, 0.25 GHz, 3.2 ohm) keeps its Q near 2.6} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=Mdec W=950 L=5 nf=38 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 260 0 0 {name=l16 lab=vdc}
C {lab_pin.sym} 920 290 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l18 lab=vss}
T {Mdec: supply decoupling, inverted nfet gates: 4 rows of 38 fingers of 25 x 5 um = 0.15 nF; with Cdec about 100 times the tank's capacitance, so the tank's current closes on chip; wide fingers keep the drawn device count low (a simulated device each)} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=Cdec W=30 L=30 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l19 lab=vdc}
C {lab_pin.sym} 1800 290 0 0 {name=l20 lab=vss}
T {Cdec: 22 units, 40 pF, drawn over Mdec} 1860 240 0 0 0.2 0.2 {}
