v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coil: lumped model of the tank inductor, ideal elements, outside the drawn core (architecture: Blocks).
Q = 8 at both centres w1 = 2pi 1.85 GHz and w2 = 2pi 2.45 GHz:
Rs = L w1 w2 / (8 (w1 + w2)) = 3.5599 ohm, Rp = 8 L (w1 + w2) = 929.41 ohm.
Parallel loss 8 w L = 400 ohm (band 0), 530 ohm (band 1).} -200 -360 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=tank}
C {devices/ind.sym} 0 0 0 0 {name=L1 m=1 value=4.3n footprint=1206 device=inductor}
T {L1: 4.3 nH, fixed for the project: ZL 200 ohm at loaded Q 4 in band 0 gives C0 = 1.72 pF; band 1 needs 0.98 pF} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ns}
C {devices/res.sym} 0 200 0 0 {name=R1 value=3.5599 footprint=1206 device=resistor m=1}
T {R1 = Rs: series loss, L w1 w2 / (8 (w1 + w2)) for Q = 8 at 1.85 and 2.45 GHz (architecture: Blocks, coil)} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=ns}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=tank}
C {devices/res.sym} 400 0 0 0 {name=R2 value=929.41 footprint=1206 device=resistor m=1}
T {R2 = Rp: shunt loss, 8 L (w1 + w2) for Q = 8 at 1.85 and 2.45 GHz (architecture: Blocks, coil)} 440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=tank}
