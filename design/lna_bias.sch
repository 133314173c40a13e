v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: constant-gm beta multiplier (K = 4, pfet mirror closed through a level shift), its start-up, which injects only while the reference is off, power-down gates, and the cascode bias vcas from a replica stack (one M2 finger over Rs-type resistors) that tracks M1's saturation voltage. Sends i_g1, i_fb, i_out and ibias as currents and vcas as a voltage. gm of the reference unit = (2/Rs)(1 - 1/sqrt K) in square law.} -900 -660 0 0 0.25 0.25 {}
C {opin.sym} -900 -240 0 0 {name=p1 lab=i_g1}
C {opin.sym} -900 -200 0 0 {name=p2 lab=i_fb}
C {opin.sym} -900 -160 0 0 {name=p3 lab=i_out}
C {opin.sym} -900 -120 0 0 {name=p4 lab=vcas}
C {opin.sym} -900 -80 0 0 {name=p5 lab=ibias}
C {ipin.sym} -900 -40 0 0 {name=p6 lab=pd}
C {ipin.sym} -900 0 0 0 {name=p7 lab=pd_b}
C {iopin.sym} -900 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=5.7 L=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MN1: reference diode, 5.7/0.9 at Iref 56 uA: W/L per unit current as one M1 finger had at 171 uA, so Vov and the pair's I Rs stay, on 14 times the gate area; the pair's threshold mismatch set the S11 spread under mismatch (0.48 dB sigma at ss_hot, 0.09 with MN1 and MN2 held to nominal), and falls as one over the root of the area. Long channel, near square law: gm_ref Rs 0.78-0.87 over the corners} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2a W=5.7 L=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=nx}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=vss}
T {MN2a: K = 4 side, unit 1 of 4, MN1's size (own instance, own mismatch draw)} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2b W=5.7 L=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=nx}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=vss}
T {MN2b: K = 4 side, unit 2 of 4, MN1's size (own instance, own mismatch draw)} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MN2c W=5.7 L=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l13 lab=nx}
C {lab_pin.sym} 2680 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 2720 30 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 2720 0 0 1 {name=l16 lab=vss}
T {MN2c: K = 4 side, unit 3 of 4, MN1's size (own instance, own mismatch draw)} 2760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN2d W=5.7 L=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=nx}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=ns}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {MN2d: K = 4 side, unit 4 of 4, MN1's size (own instance, own mismatch draw)} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=RS W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 230 0 0 {name=l21 lab=ns}
C {lab_pin.sym} 900 290 0 0 {name=l22 lab=ns2}
C {lab_pin.sym} 880 260 0 0 {name=l23 lab=vss}
T {RS: Rs_bias, unit 1 of 3 in series, 2.07 kohm with heads: Iref 56 uA at tt (one mirror unit); the units are the replica stack's RX, so vx = 2 units x 6 RX = 4 Iref Rs as before} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4160 0 0 {name=RS2 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 4130 0 0 {name=l212 lab=ns2}
C {lab_pin.sym} 900 4190 0 0 {name=l213 lab=ns3}
C {lab_pin.sym} 880 4160 0 0 {name=l214 lab=vss}
T {RS2: Rs_bias, unit 2 of 3} 960 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 4160 0 0 {name=RS3 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 4130 0 0 {name=l215 lab=ns3}
C {lab_pin.sym} 1800 4190 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 1780 4160 0 0 {name=l217 lab=vss}
T {RS3: Rs_bias, unit 3 of 3} 1860 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MC2 W=40 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l24 lab=y}
C {lab_pin.sym} 1780 260 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 1820 290 0 1 {name=l26 lab=nx}
C {lab_pin.sym} 1820 260 0 1 {name=l27 lab=vss}
T {MC2: cascode of the K side, L 0.5: holds the pair's drain nx over the supply} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 260 0 0 {name=PA1 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2680 260 0 0 {name=l29 lab=vpb}
C {lab_pin.sym} 2720 290 0 1 {name=l30 lab=nb}
C {lab_pin.sym} 2720 260 0 1 {name=l31 lab=vdd}
T {PA1: Iref's source, one mirror unit (56 uA at tt): a third of the first cut's reference current, so the block's own current is 0.24 mA and with ibias 0.30 mA at tt; i_g1 (617 uA, four replica fingers) and i_fb (112 uA, two reference units) are the core's, 0.52 mA more than with one-finger replicas (architecture: Budgets, power); W/L 80 keeps Vdsat near 0.2 V at the highest-current crossing; L 2 for output resistance} 2760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=PB1 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l41 lab=vpb}
C {lab_pin.sym} 1820 550 0 1 {name=l42 lab=y}
C {lab_pin.sym} 1820 520 0 1 {name=l43 lab=vdd}
T {PB1: K side's source, one mirror unit, as PA1} 1860 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=PG1 W=440 L=2 nf=88 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 880 780 0 0 {name=l53 lab=vpb}
C {lab_pin.sym} 920 810 0 1 {name=l54 lab=i_g1}
C {lab_pin.sym} 920 780 0 1 {name=l55 lab=vdd}
T {PG1: i_g1, source 1 of 4, one for each finger of M1's replica Mrep: 88 fingers, 2.75 mirror units, 154 uA at tt, which runs M1's 64 fingers at 8.1 mA (the replica's density less M1's DIBL at its lower Vds); i_g1 = 11 units = 617 uA (own instances, own mismatch draws)} 960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=PG2 W=440 L=2 nf=88 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1780 780 0 0 {name=l57 lab=vpb}
C {lab_pin.sym} 1820 810 0 1 {name=l58 lab=i_g1}
C {lab_pin.sym} 1820 780 0 1 {name=l59 lab=vdd}
T {PG2: i_g1, source 2 of 4, as PG1} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 780 0 0 {name=PG3 W=440 L=2 nf=88 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 750 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2680 780 0 0 {name=l61 lab=vpb}
C {lab_pin.sym} 2720 810 0 1 {name=l62 lab=i_g1}
C {lab_pin.sym} 2720 780 0 1 {name=l63 lab=vdd}
T {PG3: i_g1, source 3 of 4, as PG1} 2760 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=PI1 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l65 lab=vpb}
C {lab_pin.sym} 20 1070 0 1 {name=l66 lab=ibias}
C {lab_pin.sym} 20 1040 0 1 {name=l67 lab=vdd}
T {PI1: ibias: a 1:1 copy of Iref, one unit (architecture: ports)} 60 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1040 0 0 {name=PO1 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1010 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2680 1040 0 0 {name=l77 lab=vpb}
C {lab_pin.sym} 2720 1070 0 1 {name=l78 lab=i_out}
C {lab_pin.sym} 2720 1040 0 1 {name=l79 lab=vdd}
T {PO1: mirror unit, 57 uA at tt; W/L 80 keeps Vdsat near 0.2 V at twice the current (highest-current crossing), so the outputs keep their compliance at 1.62 V; L 2 for output resistance} 2760 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=PO2 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l81 lab=vpb}
C {lab_pin.sym} 20 1330 0 1 {name=l82 lab=i_out}
C {lab_pin.sym} 20 1300 0 1 {name=l83 lab=vdd}
T {PO2: mirror unit, 57 uA at tt; W/L 80 keeps Vdsat near 0.2 V at twice the current (highest-current crossing), so the outputs keep their compliance at 1.62 V; L 2 for output resistance} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=PF1 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=l85 lab=vpb}
C {lab_pin.sym} 920 1330 0 1 {name=l86 lab=i_fb}
C {lab_pin.sym} 920 1300 0 1 {name=l87 lab=vdd}
T {PF1: i_fb, mirror unit 1 of 2 (one per unit of the feedback's reference diode Mref), 57 uA at tt; W/L 80 keeps Vdsat near 0.2 V at twice the current (highest-current crossing), so the outputs keep their compliance at 1.62 V; L 2 for output resistance} 960 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MF W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1780 1300 0 0 {name=l89 lab=y}
C {lab_pin.sym} 1820 1330 0 1 {name=l90 lab=vpb}
C {lab_pin.sym} 1820 1300 0 1 {name=l91 lab=vss}
T {MF: level shift y = vpb + Vgs: closes the pfet diode with headroom at 1.62 V} 1860 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1300 0 0 {name=MFS W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=l92 lab=vpb}
C {lab_pin.sym} 2680 1300 0 0 {name=l93 lab=pd_b}
C {lab_pin.sym} 2720 1330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2720 1300 0 1 {name=l95 lab=vss}
T {MFS: follower sink, about 15 uA, off in power-down} 2760 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=PN W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l97 lab=vpb}
C {lab_pin.sym} 20 1590 0 1 {name=l98 lab=vcn}
C {lab_pin.sym} 20 1560 0 1 {name=l99 lab=vdd}
T {PN: vcn branch, 1/20 unit (about 3 uA): its diodes sit in weak inversion, so nx stays near 0.4 V and the K side's current at the highest-current crossing stays about 2x tt} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MDN1 W=10 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l100 lab=vcn}
C {lab_pin.sym} 880 1560 0 0 {name=l101 lab=vcn}
C {lab_pin.sym} 920 1590 0 1 {name=l102 lab=vcnd}
C {lab_pin.sym} 920 1560 0 1 {name=l103 lab=vss}
T {MDN1: vcn = 2 Vgs, MC2's gate; present at low current, so no starved state} 960 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MDN2 W=10 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l104 lab=vcnd}
C {lab_pin.sym} 1780 1560 0 0 {name=l105 lab=vcnd}
C {lab_pin.sym} 1820 1590 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1820 1560 0 1 {name=l107 lab=vss}
T {MDN2: second diode of the vcn stack} 1860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1560 0 0 {name=PC1 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1530 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2680 1560 0 0 {name=l109 lab=vpb}
C {lab_pin.sym} 2720 1590 0 1 {name=l110 lab=vcas}
C {lab_pin.sym} 2720 1560 0 1 {name=l111 lab=vdd}
T {PC1: vcas stack source, unit 1 of 2; at the highest-current crossing vcas clips 0.09 V under vdd, where the stack would ask for more} 2760 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=PC2 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l113 lab=vpb}
C {lab_pin.sym} 20 1850 0 1 {name=l114 lab=vcas}
C {lab_pin.sym} 20 1820 0 1 {name=l115 lab=vdd}
T {PC2: vcas stack source, unit 2 of 2} 60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=M2R W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l116 lab=vcas}
C {lab_pin.sym} 880 1820 0 0 {name=l117 lab=vcas}
C {lab_pin.sym} 920 1850 0 1 {name=l118 lab=vx}
C {lab_pin.sym} 920 1820 0 1 {name=l119 lab=vss}
T {M2R: one M2 finger as a diode (nfet_01v8, as M2) at 2 units, near M2's density: vcas - vx tracks Vgs2 with its body effect and threshold, so M1's Vds stays near vx wherever vcas is not clipped} 960 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1820 0 0 {name=RX1 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1790 0 0 {name=l120 lab=vx}
C {lab_pin.sym} 1800 1850 0 0 {name=l121 lab=vx1}
C {lab_pin.sym} 1780 1820 0 0 {name=l122 lab=vss}
T {RX1: unit 1 of 6, RS's unit geometry: vx = 2 units x 6 RX = 4 Iref Rs, which tracks M1's Vdsat and sets M1's drain 0.25-0.3 V over it; at the highest-current crossing the supply clips vcas, and the cascode leaves M1 about 0.15 V over Vdsat there} 1860 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1820 0 0 {name=RX2 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1790 0 0 {name=l123 lab=vx1}
C {lab_pin.sym} 2700 1850 0 0 {name=l124 lab=vx2}
C {lab_pin.sym} 2680 1820 0 0 {name=l125 lab=vss}
T {RX2: unit 2 of 6, RS's unit geometry: vx = 2 units x 6 RX = 4 Iref Rs, which tracks M1's Vdsat and sets M1's drain 0.25-0.3 V over it; at the highest-current crossing the supply clips vcas, and the cascode leaves M1 about 0.15 V over Vdsat there} 2760 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=RX3 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l126 lab=vx2}
C {lab_pin.sym} 0 2110 0 0 {name=l127 lab=vx3}
C {lab_pin.sym} -20 2080 0 0 {name=l128 lab=vss}
T {RX3: unit 3 of 6, RS's unit geometry: vx = 2 units x 6 RX = 4 Iref Rs, which tracks M1's Vdsat and sets M1's drain 0.25-0.3 V over it; at the highest-current crossing the supply clips vcas, and the cascode leaves M1 about 0.15 V over Vdsat there} 60 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2080 0 0 {name=RX4 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2050 0 0 {name=l129 lab=vx3}
C {lab_pin.sym} 900 2110 0 0 {name=l130 lab=vx4}
C {lab_pin.sym} 880 2080 0 0 {name=l131 lab=vss}
T {RX4: unit 4 of 6, RS's unit geometry: vx = 2 units x 6 RX = 4 Iref Rs, which tracks M1's Vdsat and sets M1's drain 0.25-0.3 V over it; at the highest-current crossing the supply clips vcas, and the cascode leaves M1 about 0.15 V over Vdsat there} 960 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2080 0 0 {name=RX5 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2050 0 0 {name=l132 lab=vx4}
C {lab_pin.sym} 1800 2110 0 0 {name=l133 lab=vx5}
C {lab_pin.sym} 1780 2080 0 0 {name=l134 lab=vss}
T {RX5: unit 5 of 6, RS's unit geometry: vx = 2 units x 6 RX = 4 Iref Rs, which tracks M1's Vdsat and sets M1's drain 0.25-0.3 V over it; at the highest-current crossing the supply clips vcas, and the cascode leaves M1 about 0.15 V over Vdsat there} 1860 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 2080 0 0 {name=RX6 W=2.85 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 2050 0 0 {name=l135 lab=vx5}
C {lab_pin.sym} 2700 2110 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 2680 2080 0 0 {name=l137 lab=vss}
T {RX6: unit 6 of 6, RS's unit geometry: vx = 2 units x 6 RX = 4 Iref Rs, which tracks M1's Vdsat and sets M1's drain 0.25-0.3 V over it; at the highest-current crossing the supply clips vcas, and the cascode leaves M1 about 0.15 V over Vdsat there} 2760 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=SP1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l139 lab=pd}
C {lab_pin.sym} 20 2370 0 1 {name=l140 lab=su}
C {lab_pin.sym} 20 2340 0 1 {name=l141 lab=vdd}
T {SP1: start-up pull-up, 0.8-2.4 uA, off in power-down: su is high whenever the reference is off} 60 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=SN1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2310 0 1 {name=l142 lab=su}
C {lab_pin.sym} 880 2340 0 0 {name=l143 lab=nb}
C {lab_pin.sym} 920 2370 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 920 2340 0 1 {name=l145 lab=vss}
T {SN1: start-up sense: pulls su low once nb passes its threshold, below nb's value at every corner} 960 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2340 0 0 {name=SN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 1 {name=l146 lab=su}
C {lab_pin.sym} 1780 2340 0 0 {name=l147 lab=pd}
C {lab_pin.sym} 1820 2370 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1820 2340 0 1 {name=l149 lab=vss}
T {SN2: start-up held off in power-down} 1860 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2340 0 0 {name=SI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2310 0 1 {name=l150 lab=vpb}
C {lab_pin.sym} 2680 2340 0 0 {name=l151 lab=su}
C {lab_pin.sym} 2720 2370 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2720 2340 0 1 {name=l153 lab=vss}
T {SI: start-up injector: pulls the mirror gate low while su is high} 2760 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=SIY W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l154 lab=y}
C {lab_pin.sym} -20 2600 0 0 {name=l155 lab=su}
C {lab_pin.sym} 20 2630 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l157 lab=vss}
T {SIY: start-up injector: pulls y low so that the follower MF lets vpb go} 60 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2600 0 0 {name=PD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 880 2600 0 0 {name=l159 lab=pd_b}
C {lab_pin.sym} 920 2630 0 1 {name=l160 lab=vpb}
C {lab_pin.sym} 920 2600 0 1 {name=l161 lab=vdd}
T {PD: power-down: mirror gates to vdd} 960 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=ND1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 1 {name=l162 lab=nb}
C {lab_pin.sym} 1780 2600 0 0 {name=l163 lab=pd}
C {lab_pin.sym} 1820 2630 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1820 2600 0 1 {name=l165 lab=vss}
T {ND1: power-down pull-down of nb} 1860 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2600 0 0 {name=ND2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2570 0 1 {name=l166 lab=vcn}
C {lab_pin.sym} 2680 2600 0 0 {name=l167 lab=pd}
C {lab_pin.sym} 2720 2630 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 2720 2600 0 1 {name=l169 lab=vss}
T {ND2: power-down pull-down of vcn} 2760 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=ND3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l170 lab=vcas}
C {lab_pin.sym} -20 2860 0 0 {name=l171 lab=pd}
C {lab_pin.sym} 20 2890 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l173 lab=vss}
T {ND3: power-down pull-down of vcas} 60 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2860 0 0 {name=ND4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l174 lab=i_g1}
C {lab_pin.sym} 880 2860 0 0 {name=l175 lab=pd}
C {lab_pin.sym} 920 2890 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 920 2860 0 1 {name=l177 lab=vss}
T {ND4: power-down pull-down of i_g1} 960 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2860 0 0 {name=ND5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2830 0 1 {name=l178 lab=i_fb}
C {lab_pin.sym} 1780 2860 0 0 {name=l179 lab=pd}
C {lab_pin.sym} 1820 2890 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1820 2860 0 1 {name=l181 lab=vss}
T {ND5: power-down pull-down of i_fb} 1860 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2860 0 0 {name=ND6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2830 0 1 {name=l182 lab=i_out}
C {lab_pin.sym} 2680 2860 0 0 {name=l183 lab=pd}
C {lab_pin.sym} 2720 2890 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2720 2860 0 1 {name=l185 lab=vss}
T {ND6: power-down pull-down of i_out} 2760 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4420 0 0 {name=PG4 W=440 L=2 nf=88 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4390 0 1 {name=l600 lab=vdd}
C {lab_pin.sym} 880 4420 0 0 {name=l601 lab=vpb}
C {lab_pin.sym} 920 4450 0 1 {name=l602 lab=i_g1}
C {lab_pin.sym} 920 4420 0 1 {name=l603 lab=vdd}
T {PG4: i_g1, source 4 of 4, as PG1} 960 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4420 0 0 {name=PF2 W=160 L=2 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4390 0 1 {name=l604 lab=vdd}
C {lab_pin.sym} 1780 4420 0 0 {name=l605 lab=vpb}
C {lab_pin.sym} 1820 4450 0 1 {name=l606 lab=i_fb}
C {lab_pin.sym} 1820 4420 0 1 {name=l607 lab=vdd}
T {PF2: i_fb, mirror unit 2 of 2, as PF1} 1860 4400 0 0 0.2 0.2 {}
