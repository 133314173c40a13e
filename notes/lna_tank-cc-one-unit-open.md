# lna_core: a one-unit Cc drew with its top plate off g1 and its bottom plate off Rf

Seen: with Cc as one 28 um unit, `make extract` wrote Cc between a net of its own
(c1_6732_1340#, 1.7 fF to g1) and rfc, and silicon.py removed a plate overlap between those two
nets instead of g1 and rfc: the feedback loop was open at Cc.

Cause: two things. Rf's low end sits near the top of the band; the metal4 bar from it reaches
Cc's bottom-plate strip only where Cc's column is as tall as Cin's (four units), and a one-unit
column stops 90 um lower. And the top-plate stubs start 0.3 um inside the cell's outline, which
for a 30 um unit lies over the plate's metal4 but for a 28 um unit lies 0.2 um beyond it.

Fix: in the Rf wiring of layout/lna_core.tcl, Cc's bottom-plate strip is extended up to the bar
when the column is shorter, and each top-plate stub is joined to the plate itself (from the
plate's edge, not the outline). The extraction then holds Cc between g1 and rfc (69 fF of plate
overlap beside it), and `signoff run signoff/lna_core.toml` passes DRC and LVS.

Run: `make layout extract` (silicon.py's list of removed capacitors names the plate nets);
`signoff run signoff/lna_core.toml`.
