# lna_bias: the ratio bench's copy of MN1 read PA1 low on the extraction

Seen: the first cut of benches/blocks/bias_ratio.sp read PA1's current as a copy of MN1 held at
the block's nb, the copy written as the schematic writes MN1 (W=5.7 L=0.9 nf=1 with
nrd = nrs = 0.29/W). On the schematic every output read 0.2-0.3 % under its share of PA1 (the
outputs sit about 0.1 V lower in |Vds| than PA1, whose drain is the diode's 0.85 V); on the
extraction the same outputs read +0.38 % (i_g1), +0.35 % (i_fb), +0.37 % (i_out), +0.50 %
(ibias) at tt, and 0.61 / 0.57 % worst at ss_hot / ff_cold. The mirror is drawn finger for finger
as the schematic has it, so the sign change was the bench's.

Cause: Magic's extraction writes a MOS with w, l and its junctions only, no nrd/nrs, and the kit's
model then has no source and drain diffusion resistance; the schematic's 0.05 squares on MN1
cost it 0.6 % of current at the same gate voltage (55.44 against 55.77 uA at tt, nb = 0.8507 V,
in a scratch deck of the two side by side). The copy read the extracted MN1, and so PA1, 0.6 %
low. The same missing nrd/nrs moves the whole extracted reference: i_g1 reads 0.8 / 0.6 / 1.0 %
under the schematic's at tt / ss_hot / ff_cold (612.1 against 617.1 uA at tt), which the bench
prints as i_g1_vs_cgm_pct. That is a difference between the two netlists, not a slip in the
drawing; the pfet fingers shift by 0.13 % the same way, equally for every output.

Fix: the copies of MN1 and ND1 are written as the extraction writes the drawn devices (w, l, ad,
as, pd, ps). The extraction then reads 0.246 / 0.340 / 0.263 % (tt / ss_hot / ff_cold), the
schematic's own 0.242 / 0.335 / 0.258 % within 0.005 %. The bench says that on the schematic
(--schematic) the copy now reads 0.6 % the other way (0.84 % at tt).

Run: `signoff sim signoff/lna_bias.toml bias_ratio --corner tt` (and ss_hot, ff_cold), with and
without `--schematic`; the scratch comparison of the two ways of writing MN1 is not kept.
