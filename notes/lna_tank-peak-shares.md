# lna_tank: the kit's corners do not move Cmos against the MIM, and ss/ff carry nominal caps

- Seen: measured device capacitance at 1.85 GHz (scratch decks, not kept): inverted nfet_01v8
  gate (L 1 um) moves only -0.25 % at ss and +0.26 % at ff, not the -3.5/+3.7 % the peak budget
  counts on; the 20 um MIM unit is unchanged at ss and ff and moves +12.5/-11.8 % only in the
  cap corners (hh/lh +, ll/hl -); Msw's off capacitance moves +5.2/-5.8 % at ss/ff.
- Cause: in continuous/models_fet.spice the nfet_01v8 model has `toxe = 4.148E-9` fixed and the
  `deltox` line that would apply sw_tox_lv_corner is commented out. sky130.lib.spice's tt/ss/ff
  sections include parameters_cap_nom.spice; only ll/hh/hl/lh change the capacitors (with tt
  FETs). A `.param sw_cap_mim_ca=...` or `sw_nsd_pw_cj=...` after `.lib` does not change the
  devices (checked: MIM 812.0 fF both ways).
- Consequence: the peak row's compensation by Cox does not show in simulation; the MIM share
  alone sets the band-0 shift: simulated -3.0 % (ss FETs + cap high, 27 C) and +3.1 %
  (ff + cap low), with the 0.15 pF stand-in ideal; a real M2 drain junction adds about 0.6 %.
  A signoff corner list of tt/ss/ff alone never moves the MIM.
- Fix (bench): the combined corners are built as lib files in the run folder that include the
  kit's parameters_fet_ss + parameters_cap_high (and ff + cap_low), see the hand-back; the tank
  bench prints the shares and the shift they predict from the kit's device shifts and from the
  architecture's figures. No design change: the shift is within the ±5.1 % peak budget.
- Run: `benches/blocks/tank_f0.sp` with its `.lib` line replaced by the ss, ff, hh and ll sections, and by
  scratch libraries of ss transistors with high caps and ff with low caps (not kept).
