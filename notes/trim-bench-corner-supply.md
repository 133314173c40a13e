# trim search: the ss corners were searched at 1.8 V and process_index 0

Seen: the trim search printed -9.58 dB for code 11 at ss, while the ac bench at ss_hot with the
same code read -8.60 dB.

Cause: the trim command bench writes its own deck: the header (the corner's models, supply and
parameters) first, then the bench fixture, whose defaults for hand runs
(`.param vdd=1.8 process_index=0`) came after the header and won. signoff appends the corner's
parameters after a plain deck, but not after a command bench's own deck.

Fix: the command bench writes the corner's vdd and process_index (from SIGNOFF_VDD and
SIGNOFF_PROCESS_INDEX, which it requires) at the end of its deck. The search and the ac bench now
agree (-8.5999 dB at ss_hot band 0, code 11).

Run: `signoff sim signoff/piano_tank.toml trim --corner ss_hot --samples 0` against
`signoff sim signoff/piano_tank.toml ac --corner ss_hot --at band=0 --samples 0`.
