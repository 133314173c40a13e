"""Rg1: M1's distributed gate resistance from the drawn geometry (architecture: Gate resistance and
plate parasitics), for the top level's Rg1, which neither the kit's MOS model (rgatemod = 0) nor
a capacitance-only extraction holds.

`make layout` writes the geometry that this reads (build/layout/lna_core.rg1.json, in um, from
layout/lna_core.tcl); this solves the resistor network by nodal analysis and prints the total
and its shares, for the drawn number of poly contacts a finger end and for one:

    python3 scripts/rg1.py build/layout/lna_core.rg1.json

The network: each finger's poly (R/12 when fed at both ends, distributed) behind its two ends;
an end is its stem (poly from the gate to the first licon), its licons (an li and a poly ladder
between them) and its mcon; the metal1 strap to the nearest via stack (via1 + via2) onto the g1m
line (metal3) of its side; the two lines joined at both ends in metal3 and by the metal4 bar over
the row through a via3 array at each end; the port's metal3 into the bar's left end. Sheet and
contact resistances are the kit's Magic extraction values.
"""
import json
import sys

import numpy as np

RPOLY, RLI, RM1, RM3, RM4 = 48.2, 12.8, 0.125, 0.047, 0.047      # ohm/sq
RLICON, RMCON, RVIA1, RVIA2, RVIA3 = 152.0, 9.3, 4.5, 3.41, 3.41  # ohm a cut


def solve(n, edges, src):
    """Resistance from node src to ground of a network of n nodes: edges (i, j, R), j = -1 for
    ground; 1 A into src, returns V(src)."""
    g = np.zeros((n, n))
    for i, j, r in edges:
        c = 1.0 / r
        g[i, i] += c
        if j >= 0:
            g[j, j] += c
            g[i, j] -= c
            g[j, i] -= c
    b = np.zeros(n)
    b[src] = 1.0
    return float(np.linalg.solve(g, b)[src])


def licon_ladder(nlic):
    """One finger end's licons: li nodes 0..n-1, poly nodes n..2n-1, 0.34 um apart on a pad of
    0.33 um; in at li 0, out at poly 0."""
    rli = RLI * 0.34 / 0.33
    rpo = RPOLY * 0.34 / 0.33
    e = []
    for k in range(nlic):
        e.append((k, nlic + k, RLICON))
        if k > 0:
            e += [(k - 1, k, rli), (nlic + k - 1, nlic + k, rpo)]
    e.append((nlic, -1, 1e-6))
    return solve(2 * nlic, e, 0)


def rg1(geo, nlic):
    """{total, licons, poly, stems, mcon, wiring} in ohm for nlic licons a finger end."""
    w, l, gap = geo["finger_w"], geo["finger_l"], geo["stem_gap"]
    rlic = licon_ladder(nlic)
    rstem = RPOLY * (gap / l + (geo["pad_top"] - 0.085 - geo["gate_top"] - gap) / 0.33)
    rend = RMCON + rlic + rstem
    rfin = RPOLY * w / l / 12.0
    gx0, gx1 = geo["gx0"], geo["gx1"]
    xl, xr = gx0 + 0.6, gx1 - 0.6
    # nodes: 0 port, 1 bar left, 2 bar right, then each line's nodes in x order, then fingers
    node, edges, n = {}, [], 3
    for side in ("top", "bot"):
        xs = sorted(set([xl, xr] + geo["stacks_" + side]))
        prev = None
        for x in xs:
            node[side, x] = n
            if prev is not None:
                edges.append((n - 1, n, RM3 * (x - prev) / 0.6))
            prev = x
            n += 1
    rv = RM3 * (geo["yt"] - geo["yb"]) / 1.2
    b0, b1 = geo["bar"]
    vw, vh = geo["via3"]
    ncut = int((vw - 0.2) / 0.4 + 1) * int((vh - 0.2) / 0.4 + 1)
    for x, m in ((xl, 1), (xr, 2)):
        edges.append((node["top", x], node["bot", x], rv))
        edges.append((m, node["bot", x], RVIA3 / ncut + rv / 2.0))
    edges.append((1, 2, RM4 * (xr - xl) / (b1 - b0)))
    edges.append((0, node["bot", xl], RM3 * (xl - geo["port"]) / geo["portw"]))
    nf = 0
    for pt, pb in zip(geo["pads_top"], geo["pads_bot"]):
        f = n
        n += 1
        nf += 1
        edges.append((f, -1, rfin))
        for side, xp in (("top", pt), ("bot", pb)):
            best = min(geo["stacks_" + side], key=lambda x: abs(x - xp))
            edges.append((f, node[side, best], rend + RM1 * abs(best - xp) / 0.55 + RVIA1 + RVIA2))
    total = solve(n, edges, 0)
    fing = (rend / 2.0 + rfin) / nf
    return {"total": total, "licons": rlic / 2.0 / nf, "poly": rfin / nf, "stems": rstem / 2.0 / nf,
            "mcon": RMCON / 2.0 / nf, "wiring": total - fing}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: rg1.py GEOMETRY.json")
    with open(argv[1]) as f:
        geo = json.load(f)
    for nlic in (geo["licons"], 1):
        r = rg1(geo, nlic)
        print(f"rg1.py: Rg1 {r['total']:.2f} ohm with {nlic} licon(s) a finger end: licons "
              f"{r['licons']:.2f}, poly {r['poly']:.2f}, stems {r['stems']:.2f}, mcon {r['mcon']:.2f}, "
              f"straps, vias and g1m lines {r['wiring']:.2f}")


if __name__ == "__main__":
    main(sys.argv)
