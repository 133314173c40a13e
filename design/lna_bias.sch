v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: constant-gm beta multiplier (K=4 of the input finger), start-up, pd gates} -400 -400 0 0 0.3 0.3 {}
C {opin.sym} -400 -300 0 0 {name=p1 lab=i_g1}
C {opin.sym} -400 -260 0 0 {name=p2 lab=i_fb}
C {opin.sym} -400 -220 0 0 {name=p3 lab=i_out}
C {opin.sym} -400 -180 0 0 {name=p4 lab=vcas}
C {opin.sym} -400 -140 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=pd}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=pd_b}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN1: reference unit diode, 150 uA = input finger W=2.5 L=0.15 (gm1 = N*2/Rs*(1-1/sqrt(K)), architecture constant-gm)} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN2a W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN2a: K=4 unit 1 of 4, separate for mismatch; gm1 = 1/Rs at K=4} 760 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=nx}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN2b W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN2b: K=4 unit 2 of 4, separate for mismatch; gm1 = 1/Rs at K=4} 1460 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=nx}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN2c W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN2c: K=4 unit 3 of 4, separate for mismatch; gm1 = 1/Rs at K=4} 2160 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=nx}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN2d W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MN2d: K=4 unit 4 of 4, separate for mismatch; gm1 = 1/Rs at K=4} 2860 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 lab=nx}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 2820 30 0 1 {name=l19 lab=ns}
C {lab_pin.sym} 2820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 0 0 0 {name=RS W=2.85 L=5.25 model=res_high_po spiceprefix=X mult=1}
T {RS: Rs_bias 0.6 kohm: 150 uA in the unit at tt (short-channel unit: gm 0.94 mS, not 1/Rs)} 3560 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 -30 0 0 {name=l21 lab=ns}
C {lab_pin.sym} 3500 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 3480 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC2 W=40 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {MC2: cascode, L=0.5 (own DIBL small): holds the K-pair drain at ~0.49 V over vdd; the L=0.15 unit moves ~80 %/V with Vds} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l24 lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=nx}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=PA1 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PA1: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; branch A 3 of 3} 760 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l29 lab=vpb}
C {lab_pin.sym} 720 230 0 1 {name=l30 lab=nb}
C {lab_pin.sym} 720 200 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=PA2 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PA2: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; branch A 3 of 3} 1460 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l33 lab=vpb}
C {lab_pin.sym} 1420 230 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 1420 200 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=PA3 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PA3: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; branch A 3 of 3} 2160 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2080 200 0 0 {name=l37 lab=vpb}
C {lab_pin.sym} 2120 230 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 2120 200 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=PB1 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PB1: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; branch B 3 of 3} 2860 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 170 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2780 200 0 0 {name=l41 lab=vpb}
C {lab_pin.sym} 2820 230 0 1 {name=l42 lab=y}
C {lab_pin.sym} 2820 200 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 200 0 0 {name=PB2 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PB2: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; branch B 3 of 3} 3560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 170 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 3480 200 0 0 {name=l45 lab=vpb}
C {lab_pin.sym} 3520 230 0 1 {name=l46 lab=y}
C {lab_pin.sym} 3520 200 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PB3 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PB3: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; branch B 3 of 3} 60 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=vpb}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=y}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=PG1 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PG1: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; i_g1 = Iref, 150 uA (budget: power)} 760 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 370 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l53 lab=vpb}
C {lab_pin.sym} 720 430 0 1 {name=l54 lab=i_g1}
C {lab_pin.sym} 720 400 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=PG2 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PG2: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; i_g1 = Iref, 150 uA (budget: power)} 1460 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l57 lab=vpb}
C {lab_pin.sym} 1420 430 0 1 {name=l58 lab=i_g1}
C {lab_pin.sym} 1420 400 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=PG3 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PG3: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; i_g1 = Iref, 150 uA (budget: power)} 2160 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 370 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l61 lab=vpb}
C {lab_pin.sym} 2120 430 0 1 {name=l62 lab=i_g1}
C {lab_pin.sym} 2120 400 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=PI1 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PI1: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; ibias 1:1 copy of Iref} 2860 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l65 lab=vpb}
C {lab_pin.sym} 2820 430 0 1 {name=l66 lab=ibias}
C {lab_pin.sym} 2820 400 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=PI2 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PI2: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; ibias 1:1 copy of Iref} 3560 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 370 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 3480 400 0 0 {name=l69 lab=vpb}
C {lab_pin.sym} 3520 430 0 1 {name=l70 lab=ibias}
C {lab_pin.sym} 3520 400 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=PI3 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PI3: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; ibias 1:1 copy of Iref} 60 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=vpb}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=ibias}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=PO1 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PO1: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; i_out 100 uA} 760 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 570 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 680 600 0 0 {name=l77 lab=vpb}
C {lab_pin.sym} 720 630 0 1 {name=l78 lab=i_out}
C {lab_pin.sym} 720 600 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=PO2 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PO2: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; i_out 100 uA} 1460 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l81 lab=vpb}
C {lab_pin.sym} 1420 630 0 1 {name=l82 lab=i_out}
C {lab_pin.sym} 1420 600 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=PF1 W=40 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PF1: pfet mirror unit, 50 uA; L=2 for CLM so outputs hold over vdd 1.62-1.98; i_fb 50 uA} 2160 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l85 lab=vpb}
C {lab_pin.sym} 2120 630 0 1 {name=l86 lab=i_fb}
C {lab_pin.sym} 2120 600 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MF W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MF: follower closes the pfet diode with a level shift (y = vpb + Vgs): branch B keeps headroom at 1.62 V though pfet Vsg is ~1.3 V} 2860 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 570 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2780 600 0 0 {name=l89 lab=y}
C {lab_pin.sym} 2820 630 0 1 {name=l90 lab=vpb}
C {lab_pin.sym} 2820 600 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MFS W=0.42 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MFS: follower sink ~12 uA (L=3 keeps it small: budget power), off in power-down. Gated by pd_b, it also pulls vpb low whenever the
reference is off, so the bias has no zero-current state: a second start path beside the injectors (each alone starts it at every corner)} 3560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 570 0 1 {name=l92 lab=vpb}
C {lab_pin.sym} 3480 600 0 0 {name=l93 lab=pd_b}
C {lab_pin.sym} 3520 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=PN W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PN: vcn branch 10 uA (budget: power); W/L 4 stays saturated at 1.62 V} 60 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l97 lab=vpb}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=vcn}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MDN1 W=10 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDN1: vcn = 2 Vgs: holds the K-pair drain ~0.5 V, and stays up at low current (no starved state)} 760 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 770 0 1 {name=l100 lab=vcn}
C {lab_pin.sym} 680 800 0 0 {name=l101 lab=vcn}
C {lab_pin.sym} 720 830 0 1 {name=l102 lab=vcnd}
C {lab_pin.sym} 720 800 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MDN2 W=10 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDN2: second diode of the vcn stack} 1460 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 770 0 1 {name=l104 lab=vcnd}
C {lab_pin.sym} 1380 800 0 0 {name=l105 lab=vcnd}
C {lab_pin.sym} 1420 830 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=PC W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {PC: vcas branch 19 uA (budget: power)} 2160 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 770 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l109 lab=vpb}
C {lab_pin.sym} 2120 830 0 1 {name=l110 lab=vcas}
C {lab_pin.sym} 2120 800 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2800 800 0 0 {name=RC W=0.35 L=37.5 model=res_high_po spiceprefix=X mult=1}
T {RC: vcas = Vgs + I*R = 1.5 V at tt (~38 kohm): M1 keeps its Vds >= 0.3 V down to ff -40 C (input stage needs vcas >= 1.25 V); I*R tracks Iref} 2860 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 770 0 0 {name=l112 lab=vcas}
C {lab_pin.sym} 2800 830 0 0 {name=l113 lab=vcasd}
C {lab_pin.sym} 2780 800 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MDC W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MDC: diode: vcas tracks nfet threshold} 3560 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 770 0 1 {name=l115 lab=vcasd}
C {lab_pin.sym} 3480 800 0 0 {name=l116 lab=vcasd}
C {lab_pin.sym} 3520 830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 3520 800 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=SP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {SP1: start-up pull-up, off in power-down} 60 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=pd}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=su1}
C {lab_pin.sym} 20 1000 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=SP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {SP2: start-up pull-up, gate on y (the K side's follower gate: near 0 V while the reference is off, >= 1.3 V once on), so no current when on.
On vcn it stayed off at ss_cold after a 10 ns ramp (vcn coupled to 0.85 V): notes/lna_bias-startup-ss-cold} 760 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 970 0 1 {name=l123 lab=su1}
C {lab_pin.sym} 680 1000 0 0 {name=l124 lab=y}
C {lab_pin.sym} 720 1030 0 1 {name=l125 lab=su}
C {lab_pin.sym} 720 1000 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=SN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {SN1: start-up sense: pulls su low once Iref flows} 1460 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 970 0 1 {name=l127 lab=su}
C {lab_pin.sym} 1380 1000 0 0 {name=l128 lab=nb}
C {lab_pin.sym} 1420 1030 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=SN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {SN2: start-up disabled in power-down} 2160 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 970 0 1 {name=l131 lab=su}
C {lab_pin.sym} 2080 1000 0 0 {name=l132 lab=pd}
C {lab_pin.sym} 2120 1030 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=SI W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {SI: start-up injector: pulls vpb low while the reference is off} 2860 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 970 0 1 {name=l135 lab=vpb}
C {lab_pin.sym} 2780 1000 0 0 {name=l136 lab=su}
C {lab_pin.sym} 2820 1030 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2820 1000 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1000 0 0 {name=SIY W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {SIY: start-up injector: pulls y low so the follower lets vpb go} 3560 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 970 0 1 {name=l139 lab=y}
C {lab_pin.sym} 3480 1000 0 0 {name=l140 lab=su}
C {lab_pin.sym} 3520 1030 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 3520 1000 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=PD W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PD: power-down: pfet gates to vdd, all output currents off} 60 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l144 lab=pd_b}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=vpb}
C {lab_pin.sym} 20 1200 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=ND1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ND1: power-down pull-down of nb} 760 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1170 0 1 {name=l147 lab=nb}
C {lab_pin.sym} 680 1200 0 0 {name=l148 lab=pd}
C {lab_pin.sym} 720 1230 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=ND2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ND2: power-down pull-down of vcn} 1460 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1170 0 1 {name=l151 lab=vcn}
C {lab_pin.sym} 1380 1200 0 0 {name=l152 lab=pd}
C {lab_pin.sym} 1420 1230 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=ND3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ND3: power-down pull-down of vcas} 2160 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l155 lab=vcas}
C {lab_pin.sym} 2080 1200 0 0 {name=l156 lab=pd}
C {lab_pin.sym} 2120 1230 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=ND4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ND4: power-down pull-down of i_g1} 2860 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1170 0 1 {name=l159 lab=i_g1}
C {lab_pin.sym} 2780 1200 0 0 {name=l160 lab=pd}
C {lab_pin.sym} 2820 1230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=ND5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ND5: power-down pull-down of i_fb} 3560 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1170 0 1 {name=l163 lab=i_fb}
C {lab_pin.sym} 3480 1200 0 0 {name=l164 lab=pd}
C {lab_pin.sym} 3520 1230 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3520 1200 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=ND6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ND6: power-down pull-down of i_out} 60 1390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l167 lab=i_out}
C {lab_pin.sym} -20 1400 0 0 {name=l168 lab=pd}
C {lab_pin.sym} 20 1430 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l170 lab=vss}
