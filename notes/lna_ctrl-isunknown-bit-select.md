# lna_ctrl: the reset test read every output as unknown

**Seen.** The first cut of the reset test (rtl/tb_lna_ctrl_reset.sv) printed `unknown_outputs =
390` on the committed decode: all six outputs at all 65 steps, each one printed as `0` in the
same message that called it unknown.

**Cause.** The test asked `$isunknown(got[5-j])`. Icarus 13 (`iverilog -g2012`) returns 1 for a
bit-select whose index is an expression, whether the task is automatic or static; with a plain
index (`got[j]`, `got[2]`) or on the whole vector it returns 0 as it should. A scratch module of
six zero bits showed it: `$isunknown(got[5-j])` read 1 and `$isunknown(got[j])` read 0 for every j.

**Fix.** The bit is copied into a one-bit variable and tested as `o !== 1'b0 && o !== 1'b1`,
which needs no system function. Run: `iverilog -g2012 -o tbr.vvp rtl/tb_lna_ctrl_reset.sv
rtl/lna_ctrl.sv && vvp -n tbr.vvp` prints `reset_vectors = 65`, `unknown_outputs = 0`,
`pd_off_errors = 0`; on the planted slip (tests/faults/ctrl_trim_ignores_pd.patch) it prints
`unknown_outputs = 33` and `pd_off_errors = 16`.
