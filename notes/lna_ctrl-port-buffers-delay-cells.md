# lna_ctrl: the flow buffered the ports with a delay cell

Seen: the first routed netlist had sky130_fd_sc_hd__clkdlybuf4s15_1 on every input and on the
small outputs (en_t0, pd_b) as port buffers, and a dlymetal6s2s_1 on pd: 0.53 ns of band's path to
sw at the slow corner was that buffer alone (setup slack 0.31 ns).

Cause: buffer_ports, with no buffer named, chose the delay cell as its buffer in this OpenROAD
(26Q2), and the platform's MATCH_CELL_FOOTPRINT = 1 lets the resizer swap a cell only for one of
the same footprint, so timing repair could not replace it with a real buffer.

Fix: BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2 in flow/lna_ctrl/config.mk; the
resizer then sizes the port buffers (pd's became buf_8). Slack on the same corner went to 0.54 ns.

Run: `make ctrl` (scripts/ctrl_flow.sh), the cells read from build/ctrl's 6_final.v and the slack
from its 6_finish.rpt.
