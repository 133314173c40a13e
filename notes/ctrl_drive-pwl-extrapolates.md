# ctrl_drive: the input steps ran on past their last point

Seen: the first run of benches/ctrl_drive.sp at tt failed three measures (sw, en_b0 and en_t1
rising after pd falls: 'out of interval'), and sw fell at 47 ns, when only trim0 had moved.

Cause: the control inputs are B sources, v(vdd, vss) times pwl(time, ...), and a B source's pwl
goes on along its last segment's slope after its last point. trim0's last segment fell from 1 to
0 in 100 ps at 45 ns, so trim0 read -36 V at 47 ns, and band, stepped down at 35 ns, was further
below vss still: with inputs tens of volts under the rail the cells no longer decode (the cause
of sw's fall was not traced further).

Fix: every pwl ends on a flat point at 1 s (…, 45.1n, 0, 1, 0). The deck says why.

Run: `signoff sim signoff/piano_tank.toml ctrl_drive --corner tt --samples 0` (every edge measured;
worst 0.88 ns, levels 0.1 mV from the rails).
