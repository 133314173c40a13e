# lna_bias: beta multiplier stuck in a low-current state (cascode gate starved)

- Seen: supply-ramp transient (and the .op with .nodeset) ended at i_g1 = 3-20 uA instead of 150 uA:
  vcn = 0.55-0.68 V, K-pair drain nx = 0.02-0.09 V (K pair in triode), start-up node su half-way
  (0.6-1.3 V), the injector on vpb losing against the follower MF.
- Cause: the K-pair cascode gate vcn was a diode plus a res_high_po fed from the mirror, so vcn
  collapsed with the current (I*R -> 0), the cascode starved the K pair, and that state was
  self-consistent; the start-up's pfet sense (gate vcn) is weak with |Vtp| about 1.1 V.
- Fix: vcn from two stacked nfet diodes (stays about 1.1 V even at low current, so the K pair stays
  saturated and no starved state is left); the start-up injector pulls both vpb and y low (y low
  turns MF off); sense pull-down on nb only. After the fix on_ratio = 1.0000 at tt, ss 1.62 V -40 C,
  ff 1.98 V -40 C and ss 1.62 V 105 C, for 10 ns and 100 us ramps and for pd release.
- Run: mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/bias_startup.sp
