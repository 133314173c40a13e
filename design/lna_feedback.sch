v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=tank}
C {iopin.sym} -900 -520 0 0 {name=p2 lab=g1}
C {ipin.sym} -900 -480 0 0 {name=p3 lab=i_fb}
C {ipin.sym} -900 -440 0 0 {name=p4 lab=en_b0}
C {ipin.sym} -900 -400 0 0 {name=p5 lab=en_b1}
C {ipin.sym} -900 -360 0 0 {name=p6 lab=en_t0}
C {ipin.sym} -900 -320 0 0 {name=p7 lab=en_t1}
C {iopin.sym} -900 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p9 lab=vss}
T {lna_feedback: follower Mfb (gate on tank), Rf + Cc to g1, sinks on Mfb's source: reference diode at i_fb = 50 uA, per-band base sinks, binary trim 1x/2x (architecture: Blocks, Design equations: Input)} -900 -720 0 0 0.2 0.2 {}
T {Zin = Rf'/(1+T), Rf' = Rf + 1/gm_fb; block bench (Rf 313 ohm, code 01): 313 + 141 (band 0, 1.02 mA) / 313 + 178 (band 1, 0.61 mA), T = gm1 ZL A_fb = 7.4 / 8.5,
A_fb 0.87. Whole amplifier at tt (Rf 230 ohm, trim code 11): Mfb 1.42 mA, 1/gm_fb 125 ohm (band 0) / 1.02 mA, 140 ohm (band 1). Sink finger 2/1 um = 50 uA, Vdsat 0.37 V} -900 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mfb W=20 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tank}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=sfb}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {Mfb: 8 fingers of 2.5 um: 1/gm_fb = 141 ohm at 1.02 mA, 178 ohm at 0.61 mA, A_fb 0.87; source 0.73-0.87 V leaves sinks >= 0.34 V over Vdsat (budget: Mfb 0.6-1.1 mA)} 90 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=Rf W=5.73 L=2.77 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l5 lab=sfb}
C {lab_pin.sym} 300 -270 0 0 {name=l6 lab=rfc}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=vss}
T {Rf: 230 ohm (W 5.73 for low head resistance). In the whole amplifier with the real bias, 313 ohm read Re Zin 63 ohm at tt and 47-103 ohm
over the corners (Zin scales with the resistor corner, and T falls at ss_hot): 210 ohm gave S11 -9.8 dB but NF 5.37 dB at ss_hot, 250 ohm
-8.6 dB and 5.24 dB; 230 ohm splits the two margins (notes/piano_tank-zin-over-corners); noise share about 0.1 (budget: Rf 0.14)} 390 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=Cc W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l8 lab=g1}
C {lab_pin.sym} 300 -70 0 0 {name=l9 lab=rfc}
T {Cc: DC block (g1 0.95 V, sfb 0.78 V), 4 units 30x30 = 7.3 pF: X = -12 ohm in series with Rf' (about 350-450 ohm), about -1.5 ohm in Zin (S11: residual |G|)} 390 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mref W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=i_fb}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=i_fb}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=nref}
C {lab_pin.sym} 20 100 0 1 {name=l13 lab=vss}
T {Mref: reference diode, one sink finger 2/1 um at i_fb = 50 uA (interface); L = 1 for low sink gm (noise share) and mirror accuracy} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Msref W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l14 lab=nref}
C {lab_pin.sym} -20 250 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vss}
T {Msref: always-on copy of one enable-switch finger, so the reference sees the same source drop as every sink finger} 90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 150 0 0 {name=Cg W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 0 {name=l18 lab=i_fb}
C {lab_pin.sym} -300 180 0 0 {name=l19 lab=vss}
T {Cg: 2 units = 3.6 pF on the sink gate line (i_fb 1.08 V): with 1/gm_ref 5 kohm, corner 9 MHz, keeps the reference's and i_fb's noise (mirrored up to x28) off the band; sinks share 0.03 (budget: Mfb and sinks 0.10)} -210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=Mb0 W=32 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l20 lab=sfb}
C {lab_pin.sym} 380 350 0 0 {name=l21 lab=i_fb}
C {lab_pin.sym} 420 380 0 1 {name=l22 lab=nb0}
C {lab_pin.sym} 420 350 0 1 {name=l23 lab=vss}
T {Mb0: base sink band 0, 16 fingers = 0.81 mA; code 01 1.02 mA: Re Zin 52 ohm at 1.85 GHz with ZL 192 ohm} 490 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Msb0 W=32 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l24 lab=nb0}
C {lab_pin.sym} 380 600 0 0 {name=l25 lab=en_b0}
C {lab_pin.sym} 420 630 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l27 lab=vss}
T {Msb0: enable switch, one 2/0.15 finger per sink finger (16): drop 24 mV at 50 uA a finger, the same in every cell and in Msref} 490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=Mb1 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l28 lab=sfb}
C {lab_pin.sym} 980 350 0 0 {name=l29 lab=i_fb}
C {lab_pin.sym} 1020 380 0 1 {name=l30 lab=nb1}
C {lab_pin.sym} 1020 350 0 1 {name=l31 lab=vss}
T {Mb1: base sink band 1, 8 fingers = 0.41 mA; code 01 0.61 mA: Rf' 491 ohm makes up for ZL 221 ohm at 2.45 GHz (Re Zin 49 ohm)} 1090 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=Msb1 W=16 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l32 lab=nb1}
C {lab_pin.sym} 980 600 0 0 {name=l33 lab=en_b1}
C {lab_pin.sym} 1020 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l35 lab=vss}
T {Msb1: enable switch, one 2/0.15 finger per sink finger (8): drop 24 mV at 50 uA a finger, the same in every cell and in Msref} 1090 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=Mt0 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=l36 lab=sfb}
C {lab_pin.sym} 1580 350 0 0 {name=l37 lab=i_fb}
C {lab_pin.sym} 1620 380 0 1 {name=l38 lab=nt0}
C {lab_pin.sym} 1620 350 0 1 {name=l39 lab=vss}
T {Mt0: trim 1x, one unit cell of 4 fingers = 0.2 mA: gm_fb steps +26/+15/+10 % (band 1), +10/+7/+5 % (band 0), about 12 % near code 01 (Design equations: Input)} 1690 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mst0 W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l40 lab=nt0}
C {lab_pin.sym} 1580 600 0 0 {name=l41 lab=en_t0}
C {lab_pin.sym} 1620 630 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l43 lab=vss}
T {Mst0: enable switch, one 2/0.15 finger per sink finger (4): drop 24 mV at 50 uA a finger, the same in every cell and in Msref} 1690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=Mt1a W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 320 0 1 {name=l44 lab=sfb}
C {lab_pin.sym} 2180 350 0 0 {name=l45 lab=i_fb}
C {lab_pin.sym} 2220 380 0 1 {name=l46 lab=nt1a}
C {lab_pin.sym} 2220 350 0 1 {name=l47 lab=vss}
T {Mt1a: trim 2x, first unit cell (own instance, own mismatch draw): 0.2 mA} 2290 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=Mst1a W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l48 lab=nt1a}
C {lab_pin.sym} 2180 600 0 0 {name=l49 lab=en_t1}
C {lab_pin.sym} 2220 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=l51 lab=vss}
T {Mst1a: enable switch, one 2/0.15 finger per sink finger (4): drop 24 mV at 50 uA a finger, the same in every cell and in Msref} 2290 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 350 0 0 {name=Mt1b W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 320 0 1 {name=l52 lab=sfb}
C {lab_pin.sym} 2780 350 0 0 {name=l53 lab=i_fb}
C {lab_pin.sym} 2820 380 0 1 {name=l54 lab=nt1b}
C {lab_pin.sym} 2820 350 0 1 {name=l55 lab=vss}
T {Mt1b: trim 2x, second unit cell (own instance, own mismatch draw): 0.2 mA} 2890 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=Mst1b W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l56 lab=nt1b}
C {lab_pin.sym} 2780 600 0 0 {name=l57 lab=en_t1}
C {lab_pin.sym} 2820 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l59 lab=vss}
T {Mst1b: enable switch, one 2/0.15 finger per sink finger (4): drop 24 mV at 50 uA a finger, the same in every cell and in Msref} 2890 580 0 0 0.2 0.2 {}
