v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_output: source follower Mo from the tank into the mixer, its sink mirrored from i_out.} -900 -500 0 0 0.25 0.25 {}
T {Drawn by layout/lna_output.tcl: its extraction holds its own wires, so the sheet carries no wire loads; the route from out to the mixer's input (200 um) is the top level's.} -900 -460 0 0 0.2 0.2 {}
C {iopin.sym} -900 -240 0 0 {name=p1 lab=tank}
C {opin.sym} -900 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -900 -160 0 0 {name=p3 lab=i_out}
C {iopin.sym} -900 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -900 -80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mo W=160 L=0.15 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Mo: follower, 32 fingers of 5 um at 2.4 mA (tt): gm 32 mS, -1.6 dB into the mixer; its share of F - 1 is gamma/gm referred through the gain ahead, so the width buys gm/Id at less current; its gate adds 16 fF to the tank over 20 fingers, which M2's 12 fingers fewer take off} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Md W=12 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=i_out}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=i_out}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=nsd}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=vss}
T {Md: reference diode at i_out (112 uA at tt), 2 fingers of Ms's 6/0.5 finger over Rdo} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Ms W=276 L=0.5 nf=46 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=i_out}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=nso}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=vss}
T {Ms: sink, 46 fingers (23 x Md) over Rso: 2.4 mA at tt, 4.0 mA at the highest-current crossing with 0.17 V over Vdsat (out at 0.63 V); 6 um fingers for a low Vdsat that leaves Rso its drop} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rso W=5.73 L=0.8 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 490 0 0 {name=l19 lab=nso}
C {lab_pin.sym} 0 550 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l21 lab=vss}
T {Rso: sink degeneration, 2 x 5.73/0.8 in parallel, 59 ohm: gm_s Rso about 1.4, so the sink's current noise at out, which the follower refers to the tank as gamma gm_s/gm_o^2, falls to about a third (with Rso's own 4kT/R)} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 520 0 0 {name=Rdo W=2.85 L=9.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 490 0 0 {name=l22 lab=nsd}
C {lab_pin.sym} 900 550 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 880 520 0 0 {name=l24 lab=vss}
T {Rdo: the diode's degeneration, 2.85/9.2, 1.19 kohm, about Rso times the mirror ratio: mirror ratio 21.2 at tt, 20.9 at the highest-current crossing} 960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=Cfo W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l13 lab=i_out}
C {lab_pin.sym} 2700 30 0 0 {name=l14 lab=vss}
T {Cfo: 1.8 pF on the mirror gate: a pole well under 100 MHz keeps the reference's noise, mirrored 21 times, off the bands} 2760 -20 0 0 0.2 0.2 {}
