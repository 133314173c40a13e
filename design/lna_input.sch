v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -560 0 0 {name=p1 lab=rfin}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=g1}
C {iopin.sym} -900 -480 0 0 {name=p3 lab=tank}
C {ipin.sym} -900 -440 0 0 {name=p4 lab=vcas}
C {ipin.sym} -900 -400 0 0 {name=p5 lab=i_g1}
C {iopin.sym} -900 -360 0 0 {name=p6 lab=vss}
T {lna_input: M1 + cascode M2, M1's replica diode fed by i_g1 through Rb, input cap Cin, vcas decoupling (architecture: Blocks, Budgets)} -900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=135 L=0.15 nf=54 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M1: 54 fingers of 2.5 um; sized at vcas 1.35 V (Vds 0.39 V against the replica's 0.95 V, 129 uA/finger: 6.95 mA, gm1 44.4 mS; budget: power M1 7.0 mA,
gm1 about 45 mS, R1). In the whole amplifier vcas is 1.48 V at tt: Vds 0.48 V, 7.40 mA, gm1 46.4 mS (signoff sim ac, tt, operating point)} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 W=120 L=0.15 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=tank}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {M2: cascode, 48 fingers of 2.5 um: Vgs2 0.96 V leaves M1 Vds 0.39 V at vcas 1.35 V, 0.48 V at the bias block's 1.48 V (Vdsat 0.16 V); fewer fingers cost M1 Vds, more add tank junction C (peak: junction share)} 90 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mrep W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=i_g1}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=i_g1}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {Mrep: one finger of M1 (2.5/0.15), diode at i_g1 = 150 uA: sets M1's density (architecture: gm1 tracks the constant-gm reference)} 90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 100 0 0 {name=Rb W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 70 0 0 {name=l13 lab=i_g1}
C {lab_pin.sym} -400 130 0 0 {name=l14 lab=g1}
C {lab_pin.sym} -420 100 0 0 {name=l15 lab=vss}
T {Rb: 4.1 kohm, >> Rs: noise share about 0.01 (budget: M1 gate resistance, Cin, Rb 0.10); low enough that g1 (Cin + Cc, 29 pF) settles
within the start-up row's 2 us (Rb C = 0.12 us; 9.9 kohm read on_ratio 0.92 at ss_cold, notes/lna_bias-startup-ss-cold)} -310 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -150 0 0 {name=Cin W=30 L=30 MF=12 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 -180 0 0 {name=l16 lab=g1}
C {lab_pin.sym} -400 -120 0 0 {name=l17 lab=rfin}
T {Cin: 12 units 30x30 = 21.8 pF, X = -3.9 ohm at 1.85 GHz against 50 ohm (S11 budget: residual |G| <= 0.20); bottom plate on rfin} -310 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -400 0 0 {name=Cvcas W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 -430 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} -400 -370 0 0 {name=l19 lab=vss}
T {Cvcas: 1 unit 30x30 = 1.8 pF: M2 gate AC ground (X = -48 ohm at 1.85 GHz against M2's Cgs of about 0.1 pF); with the vcas source's 38 kohm
it settles in 0.07 us (3 units held vcas 1 % low 2 us after a 10 ns ramp at ss_cold)} -310 -420 0 0 0.2 0.2 {}
