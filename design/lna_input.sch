v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_input: cascoded common-source input M1, M2; M1's replica diode fed by i_g1 through Rb to g1; input capacitor Cin. g1 (Cin, Rb, Cc) reaches M1's gate g1m through Rg1 in the top level.} -900 -580 0 0 0.25 0.25 {}
C {ipin.sym} -900 -240 0 0 {name=p1 lab=rfin}
C {iopin.sym} -900 -200 0 0 {name=p2 lab=g1}
C {iopin.sym} -900 -160 0 0 {name=p3 lab=g1m}
C {iopin.sym} -900 -120 0 0 {name=p4 lab=tank}
C {ipin.sym} -900 -80 0 0 {name=p5 lab=vcas}
C {ipin.sym} -900 -40 0 0 {name=p6 lab=i_g1}
C {iopin.sym} -900 0 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=160 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1m}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M1: 64 fingers of 2.5 um at 8.1 mA (tt): gm1 54 mS at tt, 45.5 at ss_hot, 50 at ff with high passives, 1.62 V, 105 C; four more fingers than the first cut at the same current raise gm/Id for the noise figure, but add Cgs1 and T, which move the gain peak up at ff_cold (72 fingers: 7.5 %); gate contacted at both finger ends} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 W=180 L=0.15 nf=72 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=tank}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=vss}
T {M2: cascode, 72 fingers of nfet_01v8, the device that the specification names for the input stage (design review F21; lvt before): M1 keeps about 0.15 V over Vdsat at the highest-current crossing (vcas clipped near 1.5 V), and 12 fingers fewer than the first cut take 6 um2 of drain and its overlap off the tank} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mrep W=10 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=i_g1}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=i_g1}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=vss}
T {Mrep: four of M1's 2.5/0.15 fingers as a diode at i_g1 = 617 uA (154 uA a finger, as the one-finger replica had), drawn between M1a and M1b in M1's row: M1 runs at the constant-gm reference's density, and the replica's threshold spread, which M1 copies, falls by 2 (one over the root of its area; architecture: Mismatch); four fingers cost 0.46 mA at tt (architecture: Budgets, power)} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=Rb W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l13 lab=i_g1}
C {lab_pin.sym} 2700 30 0 0 {name=l14 lab=g1}
C {lab_pin.sym} 2680 0 0 0 {name=l15 lab=vss}
T {Rb: 4.1 kohm, far above the 50 ohm source: little noise; g1 settles in about 0.1 us at start-up} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Cin W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l16 lab=g1}
C {lab_pin.sym} 0 290 0 0 {name=l17 lab=rfin}
T {Cin: 4 units, 7.3 pF: -12 ohm at 1.85 GHz; top plate on g1, bottom plate (metal3 to substrate) on the driven rfin} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=Cvcas W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 900 290 0 0 {name=l19 lab=vss}
T {Cvcas: 1.8 pF: M2's gate grounded at RF (-48 ohm against M2's 0.2 pF Cgs)} 960 240 0 0 0.2 0.2 {}
