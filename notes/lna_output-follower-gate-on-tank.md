# lna_output: a wider follower moved the tank down and took S11 at ss_hot toward -8 dB

Seen: with Mo at 30 fingers of 5 um (20 before) and the degenerated sink, S11 at ss_hot band 0
went from -9.21 to -8.73 dB and the gain peak there from -5.06 to -5.67 % (extracted core, every
corner of signoff/crossings.toml with the ac bench).

Cause: Mo's gate sits on the tank: its Cgd and the part of Cgs that the follower does not
bootstrap put 0.54 fF per um of width on the tank (57 fF at 100 um, 84 fF at 150 um, at tt, from
a scratch deck that drives the tank pin of each block with an ac source at its operating point,
M1's gate held at ac ground). 27 fF more pulls the band-0 centre down about 0.8 %, and at ss_hot,
where the tank already sits 5 % low, the band's upper edge takes the reactance.

Fix: the tank's capacitance from these blocks is held at what it was: M2 at 72 fingers (84
before) takes off 26 fF of its own (the same deck: 115 -> 89 fF) and the extraction's tank wiring
falls by 8.7 fF with the narrower stage, which pays for Mo at 32 fingers (+32 fF): the blocks'
sum at tt reads 229.6 fF against 222.9 fF before, and with the 8.7 fF of wiring less the core
puts about 2 fF less on the tank than the first cut. Band 0's centre at
tt reads -0.03 % (-0.17 % before), S11 at ss_hot -9.66 dB.

Runs: `signoff sim signoff/crossings.toml ac --samples 0 --at band=0,1` before and after, after
`make netlist layout extract`; the capacitances from the scratch deck, and the extraction's
wiring on tank summed from build/layout/lna_core.spice.
