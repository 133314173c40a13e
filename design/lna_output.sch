v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_output: source follower Mo (gate on tank) with an nfet mirror sink, 35 x i_out = 3.5 mA (architecture: Blocks, Budgets: power, gain, IIP3, K).
Load (bench only): 1 kohm || 200 fF through an ideal 100 pF DC block.} -200 -400 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=tank}
C {opin.sym} -200 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=i_out}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mo W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
T {Mo: 20 fingers of 5 um, L 0.15: gm 30 mS at 3.5 mA, gain tank to load -1.85 / -1.92 dB at 1.85 / 2.45 GHz (Budgets: gain, -3 dB);
IIP3 at its gate +25.6 / +23.4 dBm (>= +14.5, R2); gate load on tank about 60 fF (tank C1 budget); out DC 0.85 V with body effect (vss is the substrate)} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Md W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {Md: reference diode, 2 fingers of 4 x 1 um, fed by i_out = 100 uA from lna_bias (Budgets: power); L 1 um: at L 0.5 the 35x copy read 4.05 mA (+16 %)} 60 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=i_out}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=i_out}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Ms W=280 L=1 nf=70 mult=1 model=nfet_01v8 spiceprefix=X}
T {Ms: sink, 70 fingers of 4 x 1 um = 35 x Md: 3.5 mA (Budgets: power, output follower 3.5 mA); Vdsat 0.26 V under out = 0.83 V} 60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=i_out}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cfo model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cfo: one 30 x 30 um MIM unit (1.8 pF) on the mirror gate: with gm(Md) ~ 1 mS the pole is ~90 MHz, so the reference's and
i_out's noise, copied 35x into out, is filtered 20x at the centres (Budgets: noise factor, output stage 0.03). Seen: the output stage's share
moved only 0.128 -> 0.125 with it (noise bench, tt, band 0): the rest is Mo's and Ms's own channel noise} 660 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 0 {name=lcfo1 lab=i_out}
C {lab_pin.sym} 600 330 0 0 {name=lcfo2 lab=vss}
