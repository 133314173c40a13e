# lna_bias: a plain pfet diode leaves branch B no room at 1.62 V

- Seen: pfet_01v8 diode at 150 uA needs Vsg = 1.33 V (W/L 40, tt 27 C) and 1.41 V (ss, -40 C), so
  a diode-connected mirror on the K-pair branch leaves vpb = 0.2-0.3 V at 1.62 V for the cascode,
  the K pair and Rs_bias (about 0.4 V needed).
- Cause: |Vtp| of pfet_01v8 is about 1.0-1.2 V; the supply is 1.62 V minimum.
- Fix: close the pfet "diode" through an nfet source follower MF (gate y, source vpb, sink MFS):
  y = vpb + Vgs(MF), so branch B gets about 0.8 V more headroom (y = 1.1 V at 1.62 V, tt).
- Run: a scratch deck, not kept (Vsg of a pfet diode at 150 uA, ss/tt/ff, 1.62 V).
