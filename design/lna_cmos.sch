v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cmos: the tank's fixed capacitance Cmos, drawn (layout/lna_cmos.tcl), its port at the gate. Its losses that can't be drawn, Rcg (the channel's, which the kit's quasi-static model hides) and Rpo (the drawn gate's poly, contacts and straps), are ideal resistors in design/cmos_loss.spice, which the top level and the benches put between tank and cg (architecture: Beyond the specification; design review F26).} -900 -380 0 0 0.25 0.25 {}
C {iopin.sym} -900 -240 0 0 {name=p1 lab=cg}
C {iopin.sym} -900 -200 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Cmos W=71.8 L=1 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Cmos: inverted nfet gate, 40 fingers of 1.795 x 1 um, 0.59 pF in the kit model and 0.63 pF drawn (41 fF of the drawn gate's wiring, extracted): the tank's fixed capacitance, which with Csw centres both bands on the grid's spans over both netlists; cut from 1.98 um fingers when the drawn lna_cmos and lna_output put about 55 fF more on the tank; one finger moves band 0 by about -0.4 % and band 1 by about -0.7 % (lna_tank's text has the recipe); the kit's MOS corners barely move it; L 1 um keeps the channel's RC small. Drawn (layout/lna_cmos.tcl) as four rows of 10 equal gates in one tap ring, every finger contacted at both ends} 60 -20 0 0 0.2 0.2 {}
