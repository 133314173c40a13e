v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_tank: switched MIM capacitor, band switch, inverted-MOS fixed capacitance, Q-setting Rq (architecture: Blocks, Design equations: Tank, Budgets: peak, gain).
With coil L = 4.3 nH: C0 = 1.72 pF at 1.85 GHz (band 0, sw = vdd), C1 = 0.98 pF at 2.45 GHz (band 1, sw = 0).
Capacitance shares at the centres (benches/blocks/tank_f0.sp with a 0.12 pF stand-in for M2 drain + feedback follower gate, tt, 27 C, sizes as drawn here):
  band 0, C = 1.855 pF: MIM Csw 0.479 | Cmos 0.421 | Msw junction 0 (shorted by Ron) | stand-in (junction) 0.065 | Mo gate + Rq 0.035
  band 1, C = 1.094 pF: MIM 0.017 (Csw in series with Coff 0.151 pF) | Msw junction + overlap 0.101 | Cmos 0.712 | stand-in 0.110 | Mo gate + Rq 0.060
The bare tank resonates 3.5 % (band 0) and 5.3 % (band 1) below the centres: it is sized in the whole amplifier so that the gain peak, which the
shunt-feedback loop moves up, sits at the centre (notes/piano_tank-peak-above-centre). Predicted with these shares and the kit's corners:
  band 0 -3.4 / +3.3 %, band 1 -1.1 / +1.1 % (cap high + ss / cap low + ff).
First-cut figures (Csw 20.73 um, Cmos 78 um, 0.15 pF stand-in), kept for the record:
Peak shift they predict, df/f = -1/2 sum(share x dC/C):
  kit device corners (MIM 20.73 um unit +12.5/-11.8 %, Cmos -0.25/+0.26 % at ss/ff: the kit's nfet_01v8 toxe has no corner, Coff +5.2/-5.8 %, stand-in +14.8/-15 %):
  band 0 -3.8/+3.6 %, band 1 -1.5/+1.5 % (cap high + ss / cap low + ff)
  architecture's figures (MIM +13.6/-12.6, Cox -3.5/+3.7, junctions +14.8/-15 %): band 0 -3.4/+3.2 %, band 1 -1.0/+0.9 %
  simulated, stand-in ideal: ss + cap high -3.0 / -0.2 %, ff + cap low +3.1 / +0.5 %, ss +0.1 / -0.0 %, ff -0.1 / +0.3 % (band 0 / band 1)} -200 -700 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=tank}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=sw}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Csw model=cap_mim_m3_1 W=20.95 L=20.95 MF=1 spiceprefix=X}
T {Csw: one 20.95 x 20.95 um unit (>= 20 um: MIM corner +12.5/-11.8 %), 0.890 pF, about half of C0; sets band 0 after Cmos sets band 1:
C0 - C1 = Csw - Csw Coff/(Csw+Coff) (Design equations: Tank). Top plate on tank, bottom plate on sd} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Msw W=320 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
T {Msw: 64 fingers of 5 um, Ron = 778 ohm um / 320 um = 2.4 ohm: switched branch Q = 1/(w Csw Ron) = 35 at 1.85 GHz, tt (>= 30,
Design equations: Tank; thesis eq. 3-6, 3-7; 29 at ss + cap high); Coff = 0.47 fF/um x 320 = 0.151 pF = 0.17 Csw} 460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=sd}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=sw}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=Rsd W=0.35 L=89 model=res_high_po spiceprefix=X mult=1}
T {Rsd: 90 kohm (0.35 x 89 um), holds sd at vdd in band 1 so the drain junction stays reverse-biased;
18 uA in band 0 (Budgets: power, sd bias 0.02 mA); >> 1/(w Coff)} 1140 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1100 30 0 0 {name=l8 lab=sd}
C {lab_pin.sym} 1080 0 0 0 {name=l9 lab=vss}
C {devices/res.sym} 0 300 0 0 {name=Rcg value=6.3 footprint=1206 device=resistor m=1}
T {Rcg: Cmos channel + gate resistance as an ideal resistor (the quasi-static MOS model has none), worst corner:
R_ch = L/(W mu Cox Vov) = 3146 ohm per 2 um finger (kit at ss, 105 C, Vgs = 1.62 V, Vds = 1 mV: benches/blocks/cmos_channel.sp) / 48 = 65.5 ohm,
R_ch/12 (both ends grounded) = 5.46 ohm; poly 59.8 ohm/sq (high corner 55.6 at 105 C) x 2.0 um/(3 x 1 um x 48 fingers) = 0.83 ohm; sum 6.3 ohm.
The distributed line (URC) against this lumped R/12: C kept 99.5 %, conductance within 3 % at 2.45 GHz (same bench); a 4 um channel keeps 53 %.
Cmos branch Q = 1/(w Cmos Rcg) = 19 at 1.85 GHz, 14 at 2.45 GHz} 40 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l10 lab=tank}
C {lab_pin.sym} 0 330 0 0 {name=l11 lab=cg}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Cmos W=96 L=1 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
T {Cmos: inverted nfet gate, 48 fingers of 2.0 x 1 um (L <= 1 um keeps the channel RC small), S, D, B on vss; 0.78 pF (8.2 fF/um2)
sets band 1 (C1 = 0.98 pF with the other blocks' loading; sized in the whole amplifier so that the gain peaks at the centre at tt, notes/piano_tank-peak-above-centre); Cox meant to move -3.5/+3.7 % against the MIM (Budgets: peak), but the kit model has no tox corner} 460 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l13 lab=cg}
C {lab_pin.sym} 420 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=Rq W=5.73 L=7.2 model=res_high_po spiceprefix=X mult=1}
T {Rq: res_high_po 5.73 x 7.2 um (about 480 ohm), no DC current; ZL = Rq || 8wL || losses = 193 / 220 ohm, 1.1 dB apart (R2), loaded Q 3.9 / 3.3 at the
first cut's resonances; 178 / 193 ohm, Q 3.6 / 2.9 with the retuned bank (Design equations: Tank; Budgets: gain). Tracks the bias resistor over the resistor corner} 1140 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 370 0 0 {name=l16 lab=tank}
C {lab_pin.sym} 1100 430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l18 lab=vss}
