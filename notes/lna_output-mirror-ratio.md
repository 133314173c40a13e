# lna_output: sink mirror read 4.05 mA instead of 3.5 mA

- Seen: with Md 2 x 2 um / 0.5 um and Ms 70 x 2 um / 0.5 um (35:1), the follower current was
  4.05 mA (+16 %) at tt, out = 0.83 V, although the sink's Vds (0.83 V) was below the diode's
  Vgs (0.96 V). Gain and power were off budget (power: output follower 3.5 mA).
- Cause: not pinned down. At L = 0.5 um the 2-finger diode and the 70-finger copy do not track in
  the kit model. It is not channel-length modulation: the copy's Vds is below the diode's. It
  looks like the model's short-channel or bin dependence at 2 um fingers; not checked further.
- Fix: L = 1 um for both, same 4 um finger: Md 2 x 4 um, Ms 70 x 4 um. Now 3.49 mA, Vdsat
  0.26 V at Vds 0.83 V, out DC 0.85 V.
- Run: `mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/output_ac.sp`
  (`output_mo_id_a`; first seen with a scratch mirror deck, not kept).
