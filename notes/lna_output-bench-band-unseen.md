# lna_output: signoff refused the row bench as 'never uses {band}'

Seen: `signoff sim signoff/lna_output.toml output_gain --corner tt --schematic` stopped with
'SIGNOFF ERROR: the deck of bench output_gain never uses {band}, which this row or its corners
set', though the deck sets its centre as `.param fc={1.85e9 + 0.6e9*band}`.

Cause: signoff looks for a row's parameter in the deck's element lines, brace expressions and
values after '='. Read after '=', `{1.85e9 + 0.6e9*band}` gives only `{1.85e9` (the value ends at
the first space), so `band` is never seen. The other decks that write the centre the same way
also use `band` in an element (the controls' sources), which is why they pass. The deck itself
was right: the frequency followed `band`.

Fix: the same expression without spaces, `.param fc={1.85e9+0.6e9*band}`. The row then ran at
both centres (tt, schematic: -1.589 dB at 1.85 GHz, -1.668 dB at 2.45 GHz).

Run: `signoff sim signoff/lna_output.toml output_gain --corner tt --schematic -j 2 --out
build/signoff-lna_output-sim-tt`.
