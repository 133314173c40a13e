# model: each port's unexplained noise as its own current read NF 0.41 dB high

Seen: the model's first noise sources were the devices it places by name (M1, the cascode, Mfb,
Rf, Rq, the band switch, Mo) between their two nodes, and at every port of every block the rest
of that port's short-circuit noise as an independent current to vss. At tt, band 0 it read
NF 4.67 dB against the noise bench's 4.26 dB (prototype of the model bench on the tt netlist);
the rests at d1 (0.12 of F - 1), tank (0.14) and out (0.10) made the difference.

Cause: most of those rests were one source seen at two ports. lna_bias's cascode-bias mirror
moves M2's current, which leaves tank and enters d1 equally: a pair, which the cascode's own
degeneration cancels at the output, but two independent currents at d1 and at tank are not
cancelled. The output sink and the bias's i_out path did the same at out.

Fix: no source is placed by name. The block runs add, for each two ports of a block, a .noise
of the difference of their short-circuit currents, which gives every source's correlation
between them (-1 for a device between two ports); each source drives its ports coherently, and
only what is not coherent with its largest port stays independent. NF at tt band 0 4.2574 dB
against 4.2572 dB; over the nine corners and both bands within 0.001 dB.

Run: `signoff sim signoff/piano_tank.toml model --corner tt --at band=0,1 --samples 0 -j 2`
(model_nf_db, transistor_nf_db, nf_error_db).
