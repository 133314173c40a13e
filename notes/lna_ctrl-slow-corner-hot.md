# lna_ctrl: the flow's slow corner taken hot, where the kit's cells are faster

Seen: the first flow ran with SLOW_LIB_FILES = the kit's ss view at 1.60 V and 100 C, on the
reasoning that hot is slow. Its routed netlist then read in OpenSTA (the SDC, OpenRCX's SPEF)
0.54 ns of setup slack on that view and 0.22 ns on the ss view at 1.60 V and -40 C: 1.78 ns
against 1.46 ns on the worst path (pd to sw). The flow had repaired the wrong corner.

Cause: temperature inversion. At 1.60 V the cells' overdrive is small (the pfets are hvt), and
the threshold's rise with cold outweighs the mobility's gain, so the kit's ss cells are slower
at -40 C than at 100 C. The amplifier's range (1.62-1.98 V, -40 to 105 C) holds both ends.

Fix: the flow's slow corner is the ss view at 1.60 V and -40 C (flow/lna_ctrl/config.mk); the
flow bench times the hot ss view too (row ctrl_setup_slow_hot), and the transistor row runs at
ss_cold besides ss_hot and ff_cold. On transistors the same order holds: the worst edge reads
1.43 ns at ss_cold and 1.18 ns at ss_hot (sw rising after band falls, into the band switch).

Run: `make ctrl`, then `signoff sim signoff/piano_tank.toml ctrl_flow` (setup slack 0.23 ns slow,
0.59 ns slow_hot, 1.41 ns fast) and `signoff sim signoff/piano_tank.toml ctrl_drive --corner X
--samples 0` at ss_hot, ss_cold and ff_cold.
