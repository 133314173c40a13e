# blk_tank: the Cmos branch's share read from Rcg's nominal value

Seen: the tank block bench (benches/blocks/tank_f0.sp) gave shares of the band-0 capacitance at
ss_hot of 0.577 (switched), 0.430 (Cmos) and -0.007 (the rest): a negative remainder, and a Cmos
share that moved from 0.29 (ff_cold) to 0.43 (ss_hot) while the kit's corners hardly move the
device.

Cause: the bench took the Cmos branch's current as the voltage across Rcg + Rpo over
`@r.xcmos.rcg[resistance]`, which ngspice reports before tc1 and tc2 (as the cmos bench once did,
notes/cmos-bench-rcg-nominal.md): at 105 C Rcg is about 1.4 times that, and the current read
too large.

Fix: the branch current is the gate's own, j w cgg v(cg), with cgg from the operating point and
the channel's terminals at AC ground. The shares now read 0.547 / 0.332 / 0.121 (tt), 0.577 /
0.308 / 0.115 (ss_hot) and 0.514 / 0.357 / 0.128 (ff_cold) in band 0.

Run: `signoff sim signoff/crossings.toml blk_tank --corner tt,ss_hot,ff_cold --samples 0 --at band=0,1`.
