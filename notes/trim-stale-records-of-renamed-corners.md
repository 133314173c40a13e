# trim: records of renamed corners stayed in the table and voted

Seen: after the grid's corners were named by their supply (x_ss_low_cold became
x_ss_low_lv_cold, and four more), `make trim TRIM_CONFIG=signoff/crossings.toml` wrote a table
whose process lines still listed x_ss_low_cold, x_ff_high_cold and the other old names among
their corners: their records, from the design before the redesign, took part in each process's
pick (process 3 picked 11 on them, 10 without).

Cause: a search renews the records of its configuration's corners and carries the others, so
that a search over the locked corners keeps the crossings' records; a record whose corner no
configuration holds any more was carried the same way.

Fix: scripts/trim.py drops the records of corners that signoff/crossings.toml (which includes the
sign-off configuration) does not hold, and says so; tests/test_trim_table.py plants such a record
and checks that the table comes back without it. The table was picked again from its records
(`python3 scripts/trim.py --from-table`): codes tt 00, ss high 11, ff low 00, ss typical 10,
ss low 00, ff high 11.

Run: `make trim TRIM_CONFIG=signoff/crossings.toml`, then `python3 scripts/trim.py --from-table`.
