# lna_output: IIP3 bench read a tone gain of -39 dB (bench error)

- Seen: output_iip3.sp printed `output_tone_gain_db = -39` while the AC gain was -1.85 dB, and
  the IM3 slope was not 3:1.
- Cause: the gate source was `V1 ga g1 dc {vsup} sin(0 ...)`. In a transient the SIN offset
  replaces the DC value, so the gate sat at 0 V and Mo was off (mean v(ga) = 0.6 mV); the
  operating point alone had it at 1.8 V.
- Fix: `sin({vsup} {vpk} ...)`. Tone gain now -1.85 / -1.93 dB, IM3 rises 10 dB per 5 dB of
  input, IIP3 +25.6 / +23.4 dBm at -10 dBm per tone.
- Run: `mkdir -p build/blocks && cd build/blocks && ngspice -b ../../benches/blocks/output_iip3.sp`
