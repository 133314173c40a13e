"""scripts/rg1.py, the solver of M1's gate resistance network: known ladders solve to their known
answers, and the top level's Rg1 is the one that the drawn geometry gives."""
import json
import re

import pytest

from conftest import ROOT
from scripts import rg1


def test_r2r_ladder_is_r():
    # an R-2R ladder of 8 sections, each node 2R to ground, ended in 2R: R seen from its input
    r, n = 1000.0, 8
    edges = []
    for k in range(n):
        edges.append((k, -1, 2 * r))
        if k + 1 < n:
            edges.append((k, k + 1, r))
    edges.append((n - 1, -1, 2 * r))
    # from the back: 2R || 2R = R, plus the series R is 2R again, so every node sees 2R || 2R
    assert rg1.solve(n, edges, 0) == pytest.approx(r, rel=1e-12)


def test_series_and_parallel():
    # 100 in series with (300 || 600) to ground: 300
    edges = [(0, 1, 100.0), (1, -1, 300.0), (1, -1, 600.0)]
    assert rg1.solve(2, edges, 0) == pytest.approx(300.0, rel=1e-12)


def test_one_licon_is_its_contact():
    assert rg1.licon_ladder(1) == pytest.approx(rg1.RLICON, abs=1e-5)


def test_two_licons_ladder():
    # two licons 0.34 um apart: li between their tops, poly between their bottoms, out at poly 0
    rli = rg1.RLI * 0.34 / 0.33
    rpo = rg1.RPOLY * 0.34 / 0.33
    rc = rg1.RLICON
    # node li1 and poly1 form a path rli + rc + rpo in parallel with the first licon
    want = 1.0 / (1.0 / rc + 1.0 / (rli + rc + rpo))
    assert rg1.licon_ladder(2) == pytest.approx(want, abs=1e-5)


def test_one_finger_by_hand():
    # one finger whose pads sit on the lines' left stacks; the network written out node by node
    # from the description (port, bottom and top lines at x 0.6 and 1.8, their joins, the bar and
    # its via3 arrays, the finger) and solved here on its own
    geo = {"finger_w": 2.5, "finger_l": 0.15, "stem_gap": 0.075, "gate_top": 0.0, "pad_top": 0.5,
           "gx0": 0.0, "gx1": 2.4, "yt": 1.0, "yb": 0.0, "port": 0.0, "portw": 1.0,
           "bar": [0.0, 1.0], "via3": [0.6, 0.6], "stacks_top": [0.6], "stacks_bot": [0.6],
           "pads_top": [0.6], "pads_bot": [0.6], "licons": 1}
    r = rg1.rg1(geo, 1)
    rstem = rg1.RPOLY * (0.075 / 0.15 + (0.5 - 0.085 - 0.0 - 0.075) / 0.33)
    rend = rg1.RMCON + rg1.licon_ladder(1) + rstem + rg1.RVIA1 + rg1.RVIA2
    rfin = rg1.RPOLY * 2.5 / 0.15 / 12.0
    rv = rg1.RM3 * 1.0 / 1.2
    rline = rg1.RM3 * 1.2 / 0.6
    rvia3 = rg1.RVIA3 / 4 + rv / 2.0         # a 0.6 um array holds 2 x 2 cuts
    rbar = rg1.RM4 * 1.2 / 1.0
    rport = rg1.RM3 * 0.6 / 1.0
    # nodes: P port, BL BR bottom line, TL TR top line, L R bar ends, F finger
    P, BL, BR, TL, TR, L, R, F = range(8)
    edges = [(P, BL, rport), (BL, BR, rline), (TL, TR, rline), (TL, BL, rv), (TR, BR, rv),
             (L, BL, rvia3), (R, BR, rvia3), (L, R, rbar), (F, BL, rend), (F, TL, rend)]
    import numpy as np
    g = np.zeros((8, 8))
    for i, j, rr in edges:
        g[i, i] += 1 / rr
        g[j, j] += 1 / rr
        g[i, j] -= 1 / rr
        g[j, i] -= 1 / rr
    g[F, F] += 1 / rfin
    b = np.zeros(8)
    b[P] = 1.0
    assert r["total"] == pytest.approx(np.linalg.solve(g, b)[P], rel=1e-9)
    assert r["poly"] == pytest.approx(rfin, rel=1e-12)


def test_top_level_rg1_is_the_drawn_geometrys():
    # make layout writes the geometry; the top level carries the value that it solves to
    path = ROOT / "build" / "layout" / "lna_core.rg1.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout first (a check that can't run fails)")
    geo = json.loads(path.read_text())
    solved = rg1.rg1(geo, geo["licons"])["total"]
    text = (ROOT / "design" / "piano_tank.spice").read_text()
    m = re.search(r"^Rg1\s+\S+\s+\S+\s+([0-9.]+)", text, re.M)
    assert m, "no Rg1 in design/piano_tank.spice"
    assert float(m.group(1)) == pytest.approx(solved, abs=0.005)
