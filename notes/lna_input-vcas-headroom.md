# lna_input: vcas 1.35 V leaves M1 at 0.39 V Vds, below the replica's density

Seen: with vcas = 1.35 V and the 2.5 um fingers at the replica's 150 uA, 48 fingers of M1 gave only
6.2 mA and gm1 40 mS. M1 draws 129 uA a finger, not 150: the cascode's Vgs (0.96 V, body effect
at 0.4 V source) leaves M1 a Vds of 0.39 V, while the replica diode sits at Vds = Vgs = 0.95 V;
nfet_01v8 at L = 0.15 has strong DIBL (M1 ro 230 ohm), so M1's density is 14 % below the replica's.

Cause: the interface's vcas is low for this kit's Vgs (0.95 V at 150 uA/2.5 um, not about 0.6 V).

Fix (first cut): M1 has 54 fingers (not 47), which gives 6.95 mA and gm1 44.4 mS at vcas 1.35 V;
M2 has 48 fingers so Vgs2 stays low. M1's current moves about 4.5 % per 100 mV of vcas, so gm1
follows vcas as well as the constant-gm reference. Range that keeps both saturated: vcas >= 1.25 V
(M1 Vds - Vdsat >= 0.16 V, gm1 -4.5 %); M2 keeps >= 0.86 V over Vdsat up to vcas = 1.8 V. A vcas of
about 1.5-1.6 V (M1 Vds 0.51-0.59 V) would bring M1 closer to the replica's density and make gm1
less sensitive to vcas; M1 would then need about 50 fingers for 7 mA (decided at integration).

Run: `mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/input_fb_vcas.sp`
