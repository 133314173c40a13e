# lna_bias: reference current moved +-12 % over vdd 1.62-1.98 V

- Seen: without a cascode on the K pair, i_g1 = 88.7 / 101 / 113 uA at 1.62 / 1.8 / 1.98 V (tt);
  with an L=0.15 cascode biased from vcn, still +-3.3 %.
- Cause: the L=0.15 unit's output conductance is about 80 %/V (Id 26 -> 43 uA for Vds 0.3 -> 1.0 V
  at Vgs 0.8 V), and a beta multiplier turns a K-pair Vth shift dV into dI = 2 dV/Rs; the K pair's
  drain followed vdd (first) and then the short cascode's own DIBL and the vcn pfet going triode at
  1.62 V moved it by 40 mV.
- Fix: cascode MC2 at L=0.5 (W=40), vcn from two wide diodes at 1.31 V so its pfet stays saturated,
  pfet mirror L=2, follower sink 12 uA (more Vsd on the diode pfet). nx now moves 5 mV, and
  i_g1 = 148.1 / 151.1 / 153.6 uA (+-1.8 %) at tt.
- Run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/bias_op.sp
