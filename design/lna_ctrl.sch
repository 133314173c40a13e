v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_ctrl: static CMOS decode of band, trim and pd (no state)} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=band}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=trim0}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=trim1}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -140 0 0 {name=p5 lab=sw}
C {opin.sym} -400 -100 0 0 {name=p6 lab=en_b0}
C {opin.sym} -400 -60 0 0 {name=p7 lab=en_b1}
C {opin.sym} -400 -20 0 0 {name=p8 lab=en_t0}
C {opin.sym} -400 20 0 0 {name=p9 lab=en_t1}
C {opin.sym} -400 60 0 0 {name=p10 lab=pd_b}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=PPDB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PPDB: pd_b = !pd; drives lna_bias pd gates and the pin (pfet ~3x nfet: high |Vtp| of pfet_01v8)} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pd_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=NPDB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NPDB: pd_b = !pd; drives lna_bias pd gates and the pin} 760 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=PBB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PBB: band_b for en_b1 (pfet ~3x nfet: high |Vtp| of pfet_01v8)} 1460 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=band}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=band_b}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=NBB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NBB: band_b for en_b1} 2160 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=band_b}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=band}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=PT0B W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PT0B: trim0_b for en_t0 (pfet ~3x nfet: high |Vtp| of pfet_01v8)} 2860 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 2820 30 0 1 {name=l19 lab=trim0_b}
C {lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=NT0B W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NT0B: trim0_b for en_t0} 3560 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 lab=trim0_b}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 3520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=PT1B W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PT1B: trim1_b for en_t1 (pfet ~3x nfet: high |Vtp| of pfet_01v8)} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=trim1_b}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=NT1B W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NT1B: trim1_b for en_t1} 760 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 1 {name=l29 lab=trim1_b}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 720 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=PEB0a W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PEB0a: en_b0 = pd_b & !band = NOR(pd, band); small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 1460 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 1420 230 0 1 {name=l35 lab=m_eb0}
C {lab_pin.sym} 1420 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=PEB0b W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PEB0b: en_b0 = pd_b & !band = NOR(pd, band); small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 2160 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 170 0 1 {name=l37 lab=m_eb0}
C {lab_pin.sym} 2080 200 0 0 {name=l38 lab=band}
C {lab_pin.sym} 2120 230 0 1 {name=l39 lab=en_b0}
C {lab_pin.sym} 2120 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=NEB0a W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NEB0a: en_b0 = pd_b & !band = NOR(pd, band); small static gate: drives 20 fF en_* switch gates in < 100 ps} 2860 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 170 0 1 {name=l41 lab=en_b0}
C {lab_pin.sym} 2780 200 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 2820 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=NEB0b W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NEB0b: en_b0 = pd_b & !band = NOR(pd, band); small static gate: drives 20 fF en_* switch gates in < 100 ps} 3560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 170 0 1 {name=l45 lab=en_b0}
C {lab_pin.sym} 3480 200 0 0 {name=l46 lab=band}
C {lab_pin.sym} 3520 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3520 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PEB1a W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PEB1a: en_b1 = pd_b & band = NOR(pd, !band); small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 60 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=m_eb1}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=PEB1b W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PEB1b: en_b1 = pd_b & band = NOR(pd, !band); small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 760 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 370 0 1 {name=l53 lab=m_eb1}
C {lab_pin.sym} 680 400 0 0 {name=l54 lab=band_b}
C {lab_pin.sym} 720 430 0 1 {name=l55 lab=en_b1}
C {lab_pin.sym} 720 400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=NEB1a W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NEB1a: en_b1 = pd_b & band = NOR(pd, !band); small static gate: drives 20 fF en_* switch gates in < 100 ps} 1460 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 1 {name=l57 lab=en_b1}
C {lab_pin.sym} 1380 400 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1420 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=NEB1b W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NEB1b: en_b1 = pd_b & band = NOR(pd, !band); small static gate: drives 20 fF en_* switch gates in < 100 ps} 2160 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 370 0 1 {name=l61 lab=en_b1}
C {lab_pin.sym} 2080 400 0 0 {name=l62 lab=band_b}
C {lab_pin.sym} 2120 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=PET0a W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PET0a: en_t0 = pd_b & trim0; small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 2860 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 2820 430 0 1 {name=l67 lab=m_et0}
C {lab_pin.sym} 2820 400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=PET0b W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PET0b: en_t0 = pd_b & trim0; small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 3560 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 370 0 1 {name=l69 lab=m_et0}
C {lab_pin.sym} 3480 400 0 0 {name=l70 lab=trim0_b}
C {lab_pin.sym} 3520 430 0 1 {name=l71 lab=en_t0}
C {lab_pin.sym} 3520 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=NET0a W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NET0a: en_t0 = pd_b & trim0; small static gate: drives 20 fF en_* switch gates in < 100 ps} 60 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=en_t0}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=NET0b W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NET0b: en_t0 = pd_b & trim0; small static gate: drives 20 fF en_* switch gates in < 100 ps} 760 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 570 0 1 {name=l77 lab=en_t0}
C {lab_pin.sym} 680 600 0 0 {name=l78 lab=trim0_b}
C {lab_pin.sym} 720 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=PET1a W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PET1a: en_t1 = pd_b & trim1; small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 1460 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 1420 630 0 1 {name=l83 lab=m_et1}
C {lab_pin.sym} 1420 600 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=PET1b W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PET1b: en_t1 = pd_b & trim1; small static gate: drives 20 fF en_* switch gates in < 100 ps; series pfets sized 2x the inverter pfet} 2160 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l85 lab=m_et1}
C {lab_pin.sym} 2080 600 0 0 {name=l86 lab=trim1_b}
C {lab_pin.sym} 2120 630 0 1 {name=l87 lab=en_t1}
C {lab_pin.sym} 2120 600 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=NET1a W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NET1a: en_t1 = pd_b & trim1; small static gate: drives 20 fF en_* switch gates in < 100 ps} 2860 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 570 0 1 {name=l89 lab=en_t1}
C {lab_pin.sym} 2780 600 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 2820 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=NET1b W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NET1b: en_t1 = pd_b & trim1; small static gate: drives 20 fF en_* switch gates in < 100 ps} 3560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 570 0 1 {name=l93 lab=en_t1}
C {lab_pin.sym} 3480 600 0 0 {name=l94 lab=trim1_b}
C {lab_pin.sym} 3520 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=PSW0a W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PSW0a: sw = NOR(pd, band) buffered; first stage of a taper of ~4; series pfets sized 2x the inverter pfet} 60 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=m_sw0}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=PSW0b W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PSW0b: sw = NOR(pd, band) buffered; first stage of a taper of ~4; series pfets sized 2x the inverter pfet} 760 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 770 0 1 {name=l101 lab=m_sw0}
C {lab_pin.sym} 680 800 0 0 {name=l102 lab=band}
C {lab_pin.sym} 720 830 0 1 {name=l103 lab=sw_n0}
C {lab_pin.sym} 720 800 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=NSW0a W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NSW0a: sw = NOR(pd, band) buffered; first stage of a taper of ~4} 1460 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 770 0 1 {name=l105 lab=sw_n0}
C {lab_pin.sym} 1380 800 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 1420 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=NSW0b W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NSW0b: sw = NOR(pd, band) buffered; first stage of a taper of ~4} 2160 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 770 0 1 {name=l109 lab=sw_n0}
C {lab_pin.sym} 2080 800 0 0 {name=l110 lab=band}
C {lab_pin.sym} 2120 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=PSW1 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {PSW1: sw buffer stage 2, taper ~4 (pfet ~3x nfet: high |Vtp| of pfet_01v8)} 2860 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2780 800 0 0 {name=l114 lab=sw_n0}
C {lab_pin.sym} 2820 830 0 1 {name=l115 lab=sw_n1}
C {lab_pin.sym} 2820 800 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=NSW1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {NSW1: sw buffer stage 2, taper ~4} 3560 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 770 0 1 {name=l117 lab=sw_n1}
C {lab_pin.sym} 3480 800 0 0 {name=l118 lab=sw_n0}
C {lab_pin.sym} 3520 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3520 800 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=PSW2 W=32 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {PSW2: sw driver: Ron ~150 ohm into 0.5 pF (band switch gate), settles in ~300 ps (pfet ~3x nfet: high |Vtp| of pfet_01v8)} 60 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=sw_n1}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=sw}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=NSW2 W=10 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {NSW2: sw driver: Ron ~150 ohm into 0.5 pF (band switch gate), settles in ~300 ps} 760 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 970 0 1 {name=l125 lab=sw}
C {lab_pin.sym} 680 1000 0 0 {name=l126 lab=sw_n1}
C {lab_pin.sym} 720 1030 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 720 1000 0 1 {name=l128 lab=vss}
