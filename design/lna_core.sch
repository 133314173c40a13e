v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: the drawn core, lna_input, lna_feedback and lna_tank as one leaf for layout (architecture: Layout and logic). g1 is the node of Cin, Rb and Cc; g1m is M1's gate; the top level joins them through Rg1. vdd reaches the core through lna_tank's Rdec alone; vdd_tank, the rail behind it on the decoupling, feeds the feedback follower and takes the coil's return (the top level's coil sits between vdd_tank and tank), so the tank's current closes on chip.} -900 -520 0 0 0.25 0.25 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=rfin}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=g1}
C {iopin.sym} -900 -320 0 0 {name=p3 lab=g1m}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=tank}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=vcas}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=i_g1}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=i_fb}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=en_b0}
C {ipin.sym} -900 -80 0 0 {name=p9 lab=en_b1}
C {ipin.sym} -900 -40 0 0 {name=p10 lab=en_t0}
C {ipin.sym} -900 0 0 0 {name=p11 lab=en_t1}
C {ipin.sym} -900 40 0 0 {name=p12 lab=sw}
C {iopin.sym} -900 80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -900 120 0 0 {name=p15 lab=vdd_tank}
C {iopin.sym} -900 160 0 0 {name=p14 lab=vss}
C {lna_input.sym} 0 0 0 0 {name=xin}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=g1}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=g1m}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=tank}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} -100 100 0 0 {name=l6 lab=i_g1}
C {lab_pin.sym} -100 120 0 0 {name=l7 lab=vss}
T {xin: M1 (54 x 2.5/0.15) with its replica inside its array, cascode M2, Rb, Cin 4 x 30 um, Cvcas} -100 240 0 0 0.2 0.2 {}
C {lna_feedback.sym} 600 0 0 0 {name=xfb}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=tank}
C {lab_pin.sym} 500 20 0 0 {name=l9 lab=g1}
C {lab_pin.sym} 500 40 0 0 {name=l10 lab=i_fb}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=en_b0}
C {lab_pin.sym} 500 80 0 0 {name=l12 lab=en_b1}
C {lab_pin.sym} 500 100 0 0 {name=l13 lab=en_t0}
C {lab_pin.sym} 500 120 0 0 {name=l14 lab=en_t1}
C {lab_pin.sym} 500 140 0 0 {name=l15 lab=vdd_tank}
C {lab_pin.sym} 500 160 0 0 {name=l16 lab=vss}
T {xfb: follower Mfb, Rf, Cc 4 x 30 um, sink units interdigitated with the reference diode} 500 240 0 0 0.2 0.2 {}
C {lna_tank.sym} 1200 0 0 0 {name=xtank}
C {lab_pin.sym} 1100 0 0 0 {name=l17 lab=tank}
C {lab_pin.sym} 1100 20 0 0 {name=l18 lab=sw}
C {lab_pin.sym} 1100 40 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1100 60 0 0 {name=l21 lab=vdd_tank}
C {lab_pin.sym} 1100 80 0 0 {name=l20 lab=vss}
T {xtank: Csw, band switch Msw, Rsd, Rq and the supply decoupling (Rdec, Mdec under Cdec); the tank's MOS capacitance lna_cmos stays outside} 1100 240 0 0 0.2 0.2 {}
