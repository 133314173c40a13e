# lna_output: Mo's sources and Ms's drains met on the out bus in metal2

Seen: the first drawn cut failed DRC on the out bus: KLayout 6 of 'm2.2 : min. m2 spacing :
0.14um' and 4 of 'via2.2 : min. via2 spacing : 0.2um' (at x 9.69 and 14.82 um, y 43.1-44.6),
Magic 12 of met2.2.

Cause: both rows land on the one out bus from either side, Mo's source lines from above at its
0.55 um finger pitch and Ms's drain lines from below at its 0.79 um pitch, each with a via2
column over the bus's middle. Where the two pitches come within 0.4 um of each other, the two
lines' metal2 and via2 overlapped in y but not quite in x.

Fix: Mo's sources land on the bus's upper half and Ms's drains on its lower half (each via2
column 0.7 um tall, two cuts; the two lines' metal2 0.18 um apart in y). DRC then passed.

Run: `signoff run signoff/lna_output.toml --only drc,lvs -j 2 --out build/signoff-lna_output-drclvs`.
