# layout: the drawn blocks' pictures had no rule

Seen: `make doc/lna_output_layout.png` and `make layout-png` stopped with "No rule to make target"
for every drawn block but the core (reported by the blocks' designers, who ran KLayout by hand).

Cause: the rule was the pattern `doc/%_layout.png: build/layout/%/%.gds`; in a pattern rule's
prerequisite only the first % takes the stem, so no file matched it.

Fix: each block's picture rule is written by the same template that writes its layout and
extraction rules (the Makefile's drawn_block), with the block's name in every place.

Run: `make layout-png` wrote doc/lna_bias_layout.png, doc/lna_output_layout.png and
doc/lna_cmos_layout.png.
